* noise: output noise of the whole macro at code 16, VIN = {vdd}, load {iload} (100 uA by
* default; the plots run 100 uA and 1 mA with --at iload=1e-4,1e-3).
* This is small-signal noise at the operating point (.noise, 10 Hz to 1 MHz): ngspice's
* devices are silent in a transient, so no transient bench shows noise. The operating point
* comes from a power-up (optran), as in the psrr bench, and
* benches/post.py noise fails unless VOUT at that point lies within 5% of 1.80 V.
* The bench's own resistors (VIN 1 ohm, VREF 10 kohm, TRIM 1 kohm) are made noiseless:
* the figure is the macro's own noise with a noiseless VREF (the 10 kohm would add its
* 13 nV/rtHz times the VREF-to-VOUT gain of 1.5). The divider's res_high_po units are plain
* kit resistors and make thermal noise (the kit's isnoisy is a commented-out line in the
* models signoff loads, and a parameter ngspice ignores in the others); post fails if no
* divider resistor is among the sources.
* Writes noise.dat (onoise_spectrum: VOUT density in V/sqrt(Hz)), noise_op.dat (VOUT at the
* operating point) and noise_dev.txt (ngspice's noise2 plot: each device's and each noise
* source's output noise, V rms over the sweep). benches/post.py noise prints noise_uvrms
* (integrated 10 Hz to 100 kHz, uV rms), noise_1k_nv and noise_10k_nv (density,
* nV/sqrt(Hz)) and vout_op_v. It fails on a missing, nan or negative value in either file:
* the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, for which ngspice writes
* nan while the sum over all devices may still read positive, so every source is read,
* the tap tree's transmission gates among them. It also fails unless its own integral over
* the whole sweep agrees within 2% with ngspice's onoise_total.
* The solver is Sparse: ngspice refuses .noise with KLU.
.param iload=100u
.include ip/core.spice
.include ip/bunker_rail.spice
vin vsup 0 dc {vdd} ac 1
rin vsup VIN 1
.include benches/pins_code16.sp
xdut VIN VOUT 0 VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SLEEP BOR_N bunker_rail
* load, collapsing below ~0.2 V: the operating point comes from a power-up
bload VOUT 0 i = {iload} * 0.5 * (1 + tanh((v(VOUT) - 0.2) / 0.03))
.control
set num_threads=1
* operating point by a 4 ms power-up, supplies ramped over 1 ms (several DC states)
optran 0 0 0 1u 4m 1m
set wr_singlescale
set wr_vecnames
option sparse
op
let vop = v(VOUT)
wrdata noise_op.dat vop vop
* the bench's resistors: noiseless
alter rin noisy=0
alter rref noisy=0
alter rt4 noisy=0
alter rt3 noisy=0
alter rt2 noisy=0
alter rt1 noisy=0
alter rt0 noisy=0
alter rslp noisy=0
* 20 points a decade; summary 1: each source's contribution is kept (noise_dev.txt)
noise v(VOUT) vin dec 20 10 1meg 1
setplot noise1
wrdata noise.dat onoise_spectrum
setplot noise2
print all > noise_dev.txt
.endc
.end
