* band: whole chip, code 63, TEST low, at fcarrier

.param fcarrier=1.6e9
.param period={1/fcarrier} tedge=60p
* A quarter cycle past cycle 40, because wrdata rounds times to 11 digits and
* the last sample at 1.2 GHz can fall short of the window's end.
.param tstart={29*period} tstop={40.25*period} tstep={period/64}
.csparam fcarrier={fcarrier}
.csparam vdrain={vdrain}
.csparam vdd={vdd}

.include spice/hustel.spice
.include spice/hustel_pa.spice
.include spice/hustel_way.spice
.include spice/hustel_carrier.spice
.include spice/hustel_drive.spice
.include spice/hustel_array.spice
.include spice/hustel_bias.spice
.include spice/hustel_ref.spice
.include spice/hustel_detector.spice
.include spice/hustel_replica.spice
.include spice/hustel_mux.spice
.include spice/hustel_combiner.spice
.model hustel_seq_model d_cosim delay=10p simulation="ivlng" sim_args=["$ROOT/build/rtl/hustel_seq.vvp"]

* supplies
VVDD vdd 0 {vdd}
VVDRAIN vdrain 0 {vdrain}

* carrier from 50 ohm with 60 ps edges
VCARP carp_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {period/2-tedge} {period})
VCARN carn_s 0 pulse({vdd} 0 0 {tedge} {tedge} {period/2-tedge} {period})
RCARP carp_s carp 50
RCARN carn_s carn 50

* code 63 in normal mode
VAMP amp_s 0 {vdd}
RAMP0 amp_s amp0 50
RAMP1 amp_s amp1 50
RAMP2 amp_s amp2 50
RAMP3 amp_s amp3 50
RAMP4 amp_s amp4 50
RAMP5 amp_s amp5 50
RTEST test 0 50
RSTROBE strobe 0 50

XDUT carp carn amp0 amp1 amp2 amp3 amp4 amp5 test strobe rfout atest vdd vdrain 0 hustel
+ fcarrier={fcarrier}

* loads
RLOAD rfout 0 50
CATEST atest 0 5p
RATEST atest 0 1meg

.save v(rfout) i(vvdd) i(vvdrain)
+ v(xdut.xpa.dp0) v(xdut.xpa.dn0) v(xdut.xpa.dp1) v(xdut.xpa.dn1)
+ v(xdut.xpa.dp2) v(xdut.xpa.dn2) v(xdut.xpa.dp3) v(xdut.xpa.dn3)
+ v(xdut.xpa.xway0.xarray.p0) v(xdut.xpa.xway0.xarray.p3) v(xdut.xpa.xway0.xarray.n0) v(xdut.xpa.xway0.xarray.n3)
+ v(xdut.xpa.xway3.xarray.p0) v(xdut.xpa.xway3.xarray.p3) v(xdut.xpa.xway3.xarray.n0) v(xdut.xpa.xway3.xarray.n3)
+ v(xdut.xpa.tp0) v(xdut.xpa.tn0) v(xdut.xpa.tp3) v(xdut.xpa.tn3)

.options klu
.tran {tstep} {tstop} {tstart}

* The sequencer's XSPICE devices make ngspice cut trtol from 7 to 1. We set it
* back to 3, which moves no row's figure beyond its resolution and saves a sixth of the CPU.
.control
set num_threads=1
set xtrtol=3
run
set wr_singlescale
set wr_vecnames
wrdata band.dat v(rfout) i(vvdd) i(vvdrain) v(xdut.xpa.dp0) v(xdut.xpa.dn0) v(xdut.xpa.dp1) v(xdut.xpa.dn1) v(xdut.xpa.dp2) v(xdut.xpa.dn2) v(xdut.xpa.dp3) v(xdut.xpa.dn3) v(xdut.xpa.xway0.xarray.p0) v(xdut.xpa.xway0.xarray.p3) v(xdut.xpa.xway0.xarray.n0) v(xdut.xpa.xway0.xarray.n3) v(xdut.xpa.xway3.xarray.p0) v(xdut.xpa.xway3.xarray.p3) v(xdut.xpa.xway3.xarray.n0) v(xdut.xpa.xway3.xarray.n3) v(xdut.xpa.tp0) v(xdut.xpa.tn0) v(xdut.xpa.tp3) v(xdut.xpa.tn3)
echo "fcarrier $&fcarrier" > band.par
echo "vdd $&vdd" >> band.par
echo "vdrain $&vdrain" >> band.par
rusage totaltime
.endc
.end
