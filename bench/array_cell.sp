* hustel_array bench: one way's array into a tuned centre-tapped primary
.include spice/hustel_array.spice

.param code=63 fcas=0.72 fc=1.6e9 tedge=60p
.param period={1/fc} width={period/2-tedge} omega={6.283185307*fc}
* array drain capacitance at 2.5 V and 1.6 GHz, code 63
.param cdrain=0.89p
.param ctune={1/(omega**2*2*1.7n*1.75)-cdrain/2}

* cell enables from the code
.param unary={floor(code/8)}
.param e0={code-2*floor(code/2)} e1={floor(code/2)-2*floor(code/4)} e2={floor(code/4)-2*floor(code/8)}
.param e3={unary>=1?1:0} e4={unary>=2?1:0} e5={unary>=3?1:0} e6={unary>=4?1:0}
.param e7={unary>=5?1:0} e8={unary>=6?1:0} e9={unary>=7?1:0}

* supplies and cascode gate
VDR vdrain 0 {vdrain}
VCAS vcas 0 {fcas*vdrain}

* gate drive, P carrier and its complement
VSP0 sp0 0 pulse(0 {vdd*e0} 0 {tedge} {tedge} {width} {period})
VSP1 sp1 0 pulse(0 {vdd*e1} 0 {tedge} {tedge} {width} {period})
VSP2 sp2 0 pulse(0 {vdd*e2} 0 {tedge} {tedge} {width} {period})
VSP3 sp3 0 pulse(0 {vdd*e3} 0 {tedge} {tedge} {width} {period})
VSP4 sp4 0 pulse(0 {vdd*e4} 0 {tedge} {tedge} {width} {period})
VSP5 sp5 0 pulse(0 {vdd*e5} 0 {tedge} {tedge} {width} {period})
VSP6 sp6 0 pulse(0 {vdd*e6} 0 {tedge} {tedge} {width} {period})
VSP7 sp7 0 pulse(0 {vdd*e7} 0 {tedge} {tedge} {width} {period})
VSP8 sp8 0 pulse(0 {vdd*e8} 0 {tedge} {tedge} {width} {period})
VSP9 sp9 0 pulse(0 {vdd*e9} 0 {tedge} {tedge} {width} {period})
VSN0 sn0 0 pulse(0 {vdd*e0} {period/2} {tedge} {tedge} {width} {period})
VSN1 sn1 0 pulse(0 {vdd*e1} {period/2} {tedge} {tedge} {width} {period})
VSN2 sn2 0 pulse(0 {vdd*e2} {period/2} {tedge} {tedge} {width} {period})
VSN3 sn3 0 pulse(0 {vdd*e3} {period/2} {tedge} {tedge} {width} {period})
VSN4 sn4 0 pulse(0 {vdd*e4} {period/2} {tedge} {tedge} {width} {period})
VSN5 sn5 0 pulse(0 {vdd*e5} {period/2} {tedge} {tedge} {width} {period})
VSN6 sn6 0 pulse(0 {vdd*e6} {period/2} {tedge} {tedge} {width} {period})
VSN7 sn7 0 pulse(0 {vdd*e7} {period/2} {tedge} {tedge} {width} {period})
VSN8 sn8 0 pulse(0 {vdd*e8} {period/2} {tedge} {tedge} {width} {period})
VSN9 sn9 0 pulse(0 {vdd*e9} {period/2} {tedge} {tedge} {width} {period})

* array current sense
VIP dp dpa 0
VIN dn dna 0

XARRAY sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9
+ vcas dpa dna 0 hustel_array

* primary halves, load and tuning
* LA is written from its drain end so that the two halves aid for a
* differential current, as in one centre-tapped winding.
LA dp vdrain 1.7n
LB vdrain dn 1.7n
KAB LA LB 0.75
RLOAD dp dn 300
CTUNE dp dn {ctune}

* fundamental of DP-DN
BCOS cosine 0 v={(v(dp)-v(dn))*cos(omega*time)}
BSIN sine 0 v={(v(dp)-v(dn))*sin(omega*time)}

.save v(dp) v(dn) i(vip) i(vin) v(cosine) v(sine)
+ v(xarray.p0) v(xarray.p3) v(xarray.n0) v(xarray.n3)

.control
set num_threads=1
tran 1p 25n
* cycles 30 to 40 of the 1.6 GHz carrier
let t0 = 30/1.6e9
let t1 = 40/1.6e9
meas tran idc_p avg i(vip) from=$&t0 to=$&t1
meas tran idc_n avg i(vin) from=$&t0 to=$&t1
meas tran ipk_p max i(vip) from=$&t0 to=$&t1
meas tran ipk_n max i(vin) from=$&t0 to=$&t1
meas tran c1 integ v(cosine) from=$&t0 to=$&t1
meas tran s1 integ v(sine) from=$&t0 to=$&t1
meas tran dp_max max v(dp) from=$&t0 to=$&t1
meas tran dn_max max v(dn) from=$&t0 to=$&t1
meas tran dp_min min v(dp) from=$&t0 to=$&t1
meas tran sw_p0 max v(xarray.p0)
meas tran sw_p3 max v(xarray.p3)
meas tran sw_n0 max v(xarray.n0)
meas tran sw_n3 max v(xarray.n3)
let vdiff = 2*sqrt(c1^2+s1^2)/(t1-t0)
print vdiff
rusage trantime totaltime
.endc
.end
