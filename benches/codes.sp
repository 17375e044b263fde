codes bench: VOUT of the whole macro at each of the 32 trim codes, 100 uA load
* Rows trim_span_up, trim_span_down, trim_step (codes.span_up_pct, span_down_pct,
* step_max_pct). Hand-written. The figures are computed by benches/codes_post.py (the
* bench's post) from codes_vout.txt, which this deck writes in its run folder.
*
* One transient: VIN ramps to {vdd} at code 0 (all TRIM low) and the macro starts up as it
* would on silicon (a plain .op may settle in the bias's zero-current state). From tstart
* the code steps 0, 1, ..., 31, each held tcode; TRIMk is a pulse of period
* 2^(k+1) tcode, high from tstart + 2^k tcode, so that during code c the pins hold c.
* Each code is read at the end of its window (tb = 0.95 tcode into it); the run fails,
* and no file is written, unless at every code
*   (a) fb is within 20 mV of VREF at the pin (the loop regulates: not a stuck or
*       zero-current state), and
*   (b) VOUT moved by less than 0.1 mV between ta = 0.6 tcode and tb (settled).
* Bench rules: VREF 1.20 V through 10 kohm from t = 0; TRIM from {vlogic} through
* 1 kohm with 10 ns edges; the load is a bench current sink of 100 uA that collapses
* smoothly below VOUT ~0.2 V (VIN starts at 0, so a real load draws nothing there).

.param vdd=3.3
.param vlogic=1.8
.param iload_codes=100u
.param tramp=20u
.param tstart=400u
.param tcode=200u
.param tedge=10n
.param tstep=0.5u
.param tstop={tstart + 32*tcode}
.csparam tstart={tstart}
.csparam tcode={tcode}
.csparam tstep={tstep}
.csparam tstop={tstop}

.include ip/core.spice
.include ip/bunker_rail.spice

Vin vin 0 pwl(0 0 {tramp} {vdd})
Vref vref_src 0 1.2
Rref vref_src vref 10k

* TRIMk: high while bit k of the code is set (edges start on the code boundaries)
Vt0 trim0_src 0 pulse(0 {vlogic} {tstart + 1*tcode} {tedge} {tedge} {1*tcode - tedge} {2*tcode})
Vt1 trim1_src 0 pulse(0 {vlogic} {tstart + 2*tcode} {tedge} {tedge} {2*tcode - tedge} {4*tcode})
Vt2 trim2_src 0 pulse(0 {vlogic} {tstart + 4*tcode} {tedge} {tedge} {4*tcode - tedge} {8*tcode})
Vt3 trim3_src 0 pulse(0 {vlogic} {tstart + 8*tcode} {tedge} {tedge} {8*tcode - tedge} {16*tcode})
Vt4 trim4_src 0 pulse(0 {vlogic} {tstart + 16*tcode} {tedge} {tedge} {16*tcode - tedge} {32*tcode})
Rt0 trim0_src trim0 1k
Rt1 trim1_src trim1 1k
Rt2 trim2_src trim2 1k
Rt3 trim3_src trim3 1k
Rt4 trim4_src trim4 1k

* SLEEP low through 1 kohm (active mode); BOR_N loaded as by the domain
Vslp sleep_src 0 0
Rslp sleep_src sleep 1k
Cbor bor_n 0 0.5p
Xdut vin vout 0 vref trim4 trim3 trim2 trim1 trim0 sleep bor_n bunker_rail

* 100 uA load, collapsing below ~0.2 V
Bload vout 0 I={iload_codes} * 0.5 * (1 + tanh((v(vout) - 0.2) / 0.03))

.control
set num_threads=1
shell rm -f codes_vout.txt
save v(vout) v(xdut.fb) v(vref)
tran $&tstep $&tstop 0 $&tstep
linearize v(vout) v(xdut.fb) v(vref)
let dt = time[1] - time[0]
let lastidx = length(time) - 1
let vout_v = vector(32)
let fb_v = vector(32)
let vref_v = vector(32)
let settle = vector(32)
let nbad = 0
let c = 0
while c < 32
  let ia = floor((tstart + (c + 0.6) * tcode) / dt + 0.5)
  let ib = floor((tstart + (c + 0.95) * tcode) / dt + 0.5)
  if ib > lastidx
    echo "Error: codes: the run ends before code $&c is read"
    quit 1
  end
  let vout_v[c] = v(vout)[ib]
  let fb_v[c] = v(xdut.fb)[ib]
  let vref_v[c] = v(vref)[ib]
  let settle[c] = v(vout)[ib] - v(vout)[ia]
  if abs(fb_v[c] - vref_v[c]) > 0.02
    echo "codes check: code $&c not regulating: fb - vref exceeds 20 mV"
    let nbad = nbad + 1
  end
  if abs(settle[c]) > 0.1m
    echo "codes check: code $&c not settled: VOUT moved 0.1 mV or more"
    let nbad = nbad + 1
  end
  let c = c + 1
end
if nbad > 0
  echo "Error: codes: $&nbad check(s) failed, so no VOUT table is written"
  quit 1
end
* The table: one row per code (code, VOUT, fb, VREF at the pin), full precision.
let code = vector(32)
setscale code
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata codes_vout.txt vout_v fb_v vref_v
echo "codes: VOUT at 32 codes written to codes_vout.txt"
.endc
.end
