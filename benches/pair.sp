Differential pair offset testbench
* Read the case drain currents and common-mode voltages from the file that make writes
.include $ROOT/build/bench/params.sp

* Feed the supply
vsupply vdd 0 {vdd}

* Tie each device's gate to its drain and draw the drain current id from
* each, so both drain currents are equal and the drains sit within the
* offset of each other. The source voltage is then moved until INN sits at
* the common-mode voltage. A servo on one gate would need no search, but it
* found false balances on the extracted netlists.

* Bias the PMOS pair from a source voltage one volt above the common mode
vref_p ref_p 0 {pair_p_vcm}
vs_p s_p 0 {pair_p_vcm + 1}
xpair_p inp_p inn_p inp_p inn_p s_p vdd pair_p
ia_p inp_p 0 {pair_p_id}
ib_p inn_p 0 {pair_p_id}

* Bias the NMOS pair from a source voltage one volt below the common mode
vref_n ref_n 0 {pair_n_vcm}
vs_n s_n 0 {pair_n_vcm - 1}
xpair_n inp_n inn_n inp_n inn_n s_n 0 pair_n
ia_n vdd inp_n {pair_n_id}
ib_n vdd inn_n {pair_n_id}

.control
op

* Move each source by the common-mode error, eight times
repeat 8
  let p_source = v(s_p) + v(ref_p) - v(inn_p)
  let n_source = v(s_n) + v(ref_n) - v(inn_n)
  alter vs_p dc = $&p_source
  alter vs_n dc = $&n_source
  op
end

* Print how far INN ended from the common mode
let p_cm_error = abs(v(inn_p) - v(ref_p)) * 1000
let n_cm_error = abs(v(inn_n) - v(ref_n)) * 1000
echo "pair_p_cm_error_mv = $&p_cm_error"
echo "pair_n_cm_error_mv = $&n_cm_error"

* Print each pair's gate-source voltage, which sets the tail's headroom
let p_vsg = v(s_p) - v(inn_p)
let n_vgs = v(inn_n) - v(s_n)
echo "pair_p_vsg_v = $&p_vsg"
echo "pair_n_vgs_v = $&n_vgs"

* Take each offset as VGS(A) - VGS(B) in mV, with the sources shared
let p_signed = (v(inp_p) - v(inn_p)) * 1000
let n_signed = (v(inp_n) - v(inn_n)) * 1000

* Print the offsets under one name and under each cell's name
let p_offset = abs(p_signed)
let n_offset = abs(n_signed)
echo "offset_mv = $&p_offset"
echo "offset_mv = $&n_offset"
echo "pair_p_offset_mv = $&p_offset"
echo "pair_n_offset_mv = $&n_offset"

* Print offset_signed_mv for pair_p alone, because a statistic row takes one value a run
echo "offset_signed_mv = $&p_signed"
echo "pair_p_offset_signed_mv = $&p_signed"
echo "pair_n_offset_signed_mv = $&n_signed"
.endc
.end
