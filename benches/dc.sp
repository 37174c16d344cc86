Regulator dc testbench
* Feed the regulator with an ideal reference and tie VSENSE to VOUT at the load.
* VIN is vsupply's value plus a drop that the dropout sweep's index sets: 0
* at index 0, down by 50 mV a step to -1 V at index 20, then by 5 mV a step
* to -1.45 V at index 110. Every other sweep leaves the index at 0.
vsupply vin drop {vdd}
vdrop_index drop_index 0 0
bdrop drop 0 v = pwl(v(drop_index), 0,0, 20,-1, 110,-1.45)
vref vref 0 0.6
xldo vin 0 vref vout vout ldo

* Sink the load current from VOUT. The sink turns into a resistor below
* 100 mV, so that an operating point search cannot pull VOUT far below 0 V.
* The load index 0, 1, 2, 3 sets 0, 10 uA, 1 mA, 10 mA on load_set, in A
* as volts, which bload reads.
vload_index load_index 0 0
bload_set load_set 0 v = pwl(v(load_index), 0,0, 1,10u, 2,1m, 3,10m)
bload vout 0 i = v(load_set) * (v(vout) > 0.1 ? 1 : max(v(vout), 0) / 0.1)

* Let each point of a dc sweep take up to 400 Newton iterations. With the
* default 50, the dropout sweep stopped at tt and -40 C at VIN 1.275 V, where
* VOUT had fallen to 0.33 V and the bias core was turning off.
* Solve each point to 1e-5 of its voltages. With the default 1e-3, one point
* of a load sweep read 25 uV off, 5 % of what load_reg allows at 1 mA.
.options itl2=400 reltol=1e-5

* Give no .nodeset or .ic, so that a bias core that stays off shows as a
* failed row. Each dc sweep starts from its own operating point search.
.control
* Write 16 digits, because the post script takes differences of microvolts
set numdgt = 15
set wr_singlescale
set wr_vecnames

* Load and line regulation and the current into VIN: the four loads at each VIN
foreach vin 2.7 3.3 3.6
  alter vsupply dc = $vin
  dc vload_index 0 3 1
  let vin_v = v(vin)
  let load_a = v(load_set)
  let vout_v = v(vout)
  let iin_a = -i(vsupply)
  wrdata dc_vin{$vin}.data vin_v load_a vout_v iin_a
  echo "dc: wrote dc_vin{$vin}.data"
end

* Dropout: VIN swept down from 2.7 to 1.25 V at 10 mA. The sweep ends
* above VIN 1.2 V, where the bias core turns off at a fold that no dc sweep
* can follow, and a regulator that holds VOUT to 1.25 V fails the post
* script instead.
alter vsupply dc = 2.7
alter vload_index dc = 3
dc vdrop_index 0 110 1
let vin_v = v(vin)
let load_a = v(load_set)
let vout_v = v(vout)
let iin_a = -i(vsupply)
wrdata dc_dropout.data vin_v load_a vout_v iin_a
echo "dc: wrote dc_dropout.data"
.endc
.end
