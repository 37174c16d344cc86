Regulator dc testbench
* Feed the regulator with an ideal reference and tie VSENSE to VOUT at the load.
* VIN is vsupply's value plus a drop that the dropout sweep's index sets: 0
* at index 0, down by 50 mV a step to -1 V at index 20, then by 5 mV a step
* to -1.45 V at index 110. The index is 0 at every operating point and in
* the dc sweeps. In the transient run it climbs by 1 from 0.5 to 1.5 us
* after every multiple of 10 us, so that VIN has held each step for 8.5 us
* at the next multiple, where the run reads it. The index follows clock,
* which is the time in us in the transient run and 0 elsewhere, because
* ngspice gives a B source's time the swept value in a dc sweep.
vsupply vin drop {vdd}
vclock clock 0 dc 0 pwl(0 0 1100u 1100)
bdrop_index drop_index 0 v = floor((v(clock) - 0.5) / 10) + min(1, 10 * ((v(clock) - 0.5) / 10 - floor((v(clock) - 0.5) / 10)))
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

* Solve each point to 1e-6 of its voltages and to 10 nV. With the default
* 1e-3, one point of a load sweep read 25 uV off, 5 % of what load_reg
* allows at 1 mA, and with 1e-5 another read 3.5 uV off.
.options reltol=1e-6 vntol=1e-8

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

* Dropout: VIN stepped down from 2.7 to 1.25 V at 10 mA, read at the end of
* each step. A dc sweep cannot follow the bias core where it turns off below
* VIN 1.2 to 1.4 V and voids the run, while this run goes on through it and
* read the same dropout as a dc sweep to 0.01 mV where both ran.
alter vsupply dc = 2.7
alter vload_index dc = 3
* Take steps of 200 ns at most. Steps of 100 ns read within 3 uV of these
* and took 35 % longer.
tran 10u 1100u 0 200n
linearize v(vin) v(load_set) v(vout) i(vsupply)
let vin_v = v(vin)
let load_a = v(load_set)
let vout_v = v(vout)
let iin_a = -i(vsupply)
wrdata dc_dropout.data vin_v load_a vout_v iin_a
echo "dc: wrote dc_dropout.data"
.endc
.end
