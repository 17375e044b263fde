bias start-up bench
* delay_us is printed only if the final current lies within 0.5x to 2x of n UT ln K / R
* (n = 1.45 from DC sweeps of a lone unit device at each corner; R from the bench copy
* below), the start-up branch draws < 10 nA at the end, and the current is settled.

.param vdd=3.3
.param tramp=10u
.csparam tramp={tramp}
.csparam vdd={vdd}

.include ../build/netlist/bias.spice
.include ip/core.spice

* supply
Vin vin 0 pwl(0 0 {tramp} {vdd})

* dut, active mode
Xdut vin 0 nbias vin bias

* next stage: the core and the flag on NBIAS, their loop held open by bench sources
Vref vref_src 0 1.2
Rref vref_src vref 10k
Vout vout 0 pwl(0 0 {tramp * 1.8 / vdd} 1.8)
Vfb fb 0 pwl(0 0 {tramp * 1.8 / vdd} 1.2)
Vt0 t0 0 pwl(0 0 {tramp * 1.8 / vdd} {0.7147 * 1.8})
Vt3 t3 0 pwl(0 0 {tramp * 1.8 / vdd} {0.7057 * 1.8})
Xcore vin 0 nbias 0 vin vref fb vout core
Xbor vin 0 vout vref t0 t3 nbias 0 bor_n bor
Cbor bor_n 0 0.5p

* sense: one copy of the tail unit, drain at 1 V
Vd1 vd1 0 1.0
Vsns vd1 dtail 0
XMt1 dtail nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1

* Bench copy of the bias resistor (R1..R4 of ip/bias/bias.sch: 4 x 0.35/50), fed 0.25 uA:
* R = v(rc) / 0.25 uA. It must follow the schematic's resistor.
Irc 0 rc dc 0.25u
XRc1 rc rc1 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
XRc2 rc1 rc2 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
XRc3 rc2 rc3 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1
XRc4 rc3 0 0 sky130_fd_pr__res_high_po W=0.35 L=50 mult=1 m=1

* Absolute temperature of the run (the corner's .temp), for UT
Btk tk 0 V={temper + 273.15}

.control
set num_threads=1
save v(vin) i(vsns) v(rc) v(tk) @m.xdut.xms1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xms2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xms3.msky130_fd_pr__pfet_g5v0d10v5[id]
* settle margin 150 us after the ramp; bounded step
let tstop = tramp + 150u
let tmax = tramp / 200
if tmax > 0.5u
  let tmax = 0.5u
end
tran 1n $&tstop 0 $&tmax

let npts = length(time)
let tend = time[npts - 1]
let isns = i(vsns)
let ifin = isns[npts - 1]
let ims1 = @m.xdut.xms1.msky130_fd_pr__pfet_g5v0d10v5[id]
let ims2 = @m.xdut.xms2.msky130_fd_pr__pfet_g5v0d10v5[id]
let ims3 = @m.xdut.xms3.msky130_fd_pr__pfet_g5v0d10v5[id]
let istart = abs(ims1[npts - 1]) + abs(ims2[npts - 1]) + abs(ims3[npts - 1])
let vrc = v(rc)
let rcorner = vrc[npts - 1] / 0.25u
let tkv = v(tk)
let ut = 8.617333e-5 * tkv[npts - 1]
let iexp = 1.45 * ut * ln(4) / rcorner
let ratio = ifin / iexp

* settled: the tail current 20 us before the end
let tchk = tend - 20u
let iprev = -1
meas tran iprev find i(vsns) at=$&tchk
let drift = abs(ifin - iprev) / abs(ifin)

* crossings (sentinels stay if a measure finds nothing)
let v90 = 0.9 * vdd
let i90 = 0.9 * ifin
let tvin = -1
let ti90 = -1
meas tran tvin when v(vin)=$&v90 rise=1
meas tran ti90 when i(vsns)=$&i90 rise=1

let vin_i90 = -1
if ti90 > 0
  meas tran vin_i90 find v(vin) at=$&ti90
end
let ipk = vecmax(isns)

let final_ua = ifin * 1e6
let peak_ua = ipk * 1e6
let expect_ua = iexp * 1e6
let startup_na = istart * 1e9
let r_kohm = rcorner / 1e3
print final_ua expect_ua ratio startup_na r_kohm drift peak_ua vin_i90

let ok = 1
if ratio < 0.5
  echo "bias check: final current below 0.5x of n UT ln K / R"
  let ok = 0
end
if ratio > 2
  echo "bias check: final current above 2x of n UT ln K / R"
  let ok = 0
end
if istart > 10n
  echo "bias check: start-up branch still draws 10 nA or more at the end"
  let ok = 0
end
if drift > 0.01
  echo "bias check: current not settled within 1% over the last 20 us"
  let ok = 0
end
if tvin < 0
  echo "bias check: VIN never passed 90% of vdd"
  let ok = 0
end
if ti90 < 0
  echo "bias check: no crossing of 90% of the final current after t = 0"
  let ok = 0
end
if ok = 1
  let delay_us = (ti90 - tvin) * 1e6
  print delay_us
else
  echo "bias check: failed, so no delay_us is printed"
end
.endc
.end
