// bunker_rail: behavioural model of the bunker-rail LDO macro (Verilog-A, OpenVAF).
//
// Pins as the macro's.
// Continuous-time only (no cross, timer, transition, idtmod or absdelay).
// Every parameter is fitted by benches/model_bench.py from block benches of the
// transistors at one corner (extracted core, bias, divider, tap tree and flag); the defaults
// below are the typical corner's fit (model bench on the circuit of commit 1675e76,
// 4 digits) and only keep the module self-contained.
//
// Equations, node by node (currents leave the first node of each branch;
// u(x) = (1 + tanh x) / 2, a smooth step):
//   trim code   c   = sum_i 2^i * u((V(TRIMi) - vtrim) / vtw)
//   divider     k   = k16 - seg * (c - 16)          (tap share of VOUT that the loop holds)
//               I(VOUT -> VSS) = VOUT / rdiv + VOUT / rflag   (string and bleeder; the flag)
//   flag state  s, node flg (0..1 V):  ds/dt = (g - s) / tau
//               g    = u((ksel VOUT - VREF) / vcw) * u((VREF - vrok) / vrw)
//                      (tap above VREF, and VREF present)
//               ksel = kt3 + (kt0 - kt3) f      (T0 while the flag is high, T3 while low)
//               f    = u((s - 1/2) / 0.05)      (the flag's logic state)
//               tau  = tdg falling (the deglitch), tdr rising
//   BOR_N       I(BOR_N -> VSS) = (V(BOR_N) - f VOUT) / rbo
//   mode        m   = u((V(SLEEP) - VOUT / 2) / vtw) * f   (1 in sleep; active until the
//               flag is up). Each parameter x with a sleep fit xs is blended
//               x + m (xs - x): gm1, ilim, 1/ro1, vsg1, 1/rdiv, 1/rflag, iq, and the drive
//               (each mode's sensor has its own pole)
//   first stage vd  = k VOUT - VREF
//               I(VIN -> gate) = ilim tanh(gm1 vd / ilim) - (V(gate) - (VIN - vsg1)) / ro1
//               (gm1 small-signal, +-ilim the tail's output limit, i.e. the slew;
//                ro1 against the mirror diode node D1, which sits vsg1 below VIN)
//   pass device EKV law, forward minus reverse, with channel-length modulation:
//               vp  = (VSG - vt0 + sigma VSD) / np
//               I(VIN -> VOUT) = is (F(vp) - F(vp - VSD)) (1 + lambda |VSD|),
//               F(x) = ln^2(1 + exp(x / (2 UT)))
//   Miller      gate -- rz -- rzm -- cc -- VOUT;  cgs gate-VIN, cgd gate-VOUT
//   load        cl VOUT-VSS (the macro's own 100 pF)
//   gate drive  the VIN slope sensor: dVIN/dt through one pole (taud; tauds in sleep)
//               pushes kg, kr, ko times it into gate, rzm and VOUT; the direct terms
//               cdg, cdr, cdo (cdgs, cdrs, cdos in sleep) push dVIN/dt itself (zero while
//               VIN is still, so neither acts on a load ramp)
//   quiescent   I(VIN -> VSS) = iq (bias, first stage and drive at idle)
`include "constants.vams"
`include "disciplines.vams"

module bunker_rail(VIN, VOUT, VSS, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, SLEEP, BOR_N);
  inout VIN, VOUT, VSS, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, SLEEP, BOR_N;
  electrical VIN, VOUT, VSS, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0, SLEEP, BOR_N;
  electrical gate, rzm, sns, snss, flg;

  // first stage
  parameter real gm1    = 1.843e-5 from (0:inf);  // S, differential transconductance
  parameter real ilim   = 1.911e-6 from (0:inf);  // A, output current limit (tail)
  parameter real ro1    = 7.137e6 from (0:inf);   // ohm, output resistance at the gate
  parameter real vsg1   = 0.9728 from (0:inf);    // V, D1 below VIN (balance point)
  // pass device (204 fingers 18/1 um as one law)
  parameter real is     = 0.001052 from (0:inf);  // A, specific current
  parameter real vt0    = 1.071;                  // V, threshold (source-referred)
  parameter real np     = 1.744 from (0.5:inf);   // slope factor
  parameter real sigma  = -0.002847;              // DIBL: threshold drop per volt of VSD
  parameter real lambda = 0.232 from [0:inf);     // 1/V, channel-length modulation
  // compensation and capacitances
  parameter real rz     = 4.873e4 from (0:inf);   // ohm
  parameter real cc     = 4.742e-11 from (0:inf); // F
  parameter real cgs    = 4.784e-12 from [0:inf); // F, gate to VIN
  parameter real cgd    = 2.129e-12 from [0:inf); // F, gate to VOUT
  parameter real cl     = 1.006e-10 from (0:inf); // F, load
  // divider and tap tree
  parameter real k16    = 0.6666 from (0:1);      // tap share at code 16
  parameter real seg    = 0.003;                  // share per code step
  parameter real rdiv   = 8.97e5 from (0:inf);    // ohm, string and bleeder
  parameter real vtrim  = 0.9;                    // V, TRIM switching level
  parameter real vtw    = 0.02 from (0:inf);      // V, width of the logic switching
  // gate drive (VIN slope sensor): current per unit dVIN/dt into each node
  parameter real kg     = 2.852e-12;              // F, into the gate
  parameter real kr     = 5.541e-11;              // F, into rzm (Cc's side of Rz)
  parameter real ko     = -5.447e-11;             // F, into VOUT
  parameter real taud   = 2.156e-5 from (0:inf);  // s, sensor pole
  parameter real cdg    = 1.437e-12;              // F, direct into the gate
  parameter real cdr    = -2.547e-12;             // F, direct into rzm
  parameter real cdo    = 4.032e-13;              // F, direct into VOUT
  // quiescent
  parameter real iq     = 2.78e-6 from [0:inf);   // A
  // sleep fit
  parameter real gm1s   = 5.898e-7 from (0:inf);  // S
  parameter real ilims  = 6.304e-8 from (0:inf);  // A
  parameter real ro1s   = 1.736e8 from (0:inf);   // ohm
  parameter real vsg1s  = 0.8002 from (0:inf);    // V
  parameter real rdivs  = 7.173e6 from (0:inf);   // ohm, string alone
  parameter real iqs    = 2.027e-7 from [0:inf);  // A
  parameter real kgs    = 3.809e-12;              // F
  parameter real krs    = 4.992e-11;              // F
  parameter real kos    = -6.479e-11;             // F
  parameter real tauds  = 7.115e-4 from (0:inf);  // s
  parameter real cdgs   = 1.506e-12;              // F
  parameter real cdrs   = -2.544e-13;             // F
  parameter real cdos   = -1.989e-13;             // F
  // brown-out flag
  parameter real rflag  = 2.489e7 from (0:inf);   // ohm, the flag's supply current at VOUT
  parameter real rflags = 2.592e7 from (0:inf);   // ohm, the same in sleep
  parameter real kt0    = 0.7146 from (0:1);      // T0's share of VOUT (falling threshold)
  parameter real kt3    = 0.7056 from (0:1);      // T3's share of VOUT (rising threshold)
  parameter real tdg    = 1.04e-5 from (0:inf);   // s, deglitch (falling)
  parameter real tdr    = 1.102e-6 from (0:inf);  // s, rising
  parameter real vrok   = 1.096 from (0:inf);     // V, VREF-present level
  parameter real vrw    = 0.01 from (0:inf);      // V, its width
  parameter real vcw    = 0.001 from (0:inf);     // V, the comparator's width at the tap
  parameter real rbo    = 1000 from (0:inf);      // ohm, BOR_N's output resistance

  real code, k, vd, iota, vsg, vsd, vp, ut, ff, fr, ipass;
  real s, f, ksel, g, w, m, gm, il, go, vs;

  analog function real ekvf;
    input x, ut2;
    real x, ut2, e;
    begin
      // ln(1 + exp(u)) without overflow: u itself above 40
      if (x / ut2 > 40.0)
        e = x / ut2;
      else
        e = ln(1.0 + exp(x / ut2));
      ekvf = e * e;
    end
  endfunction

  analog function real u;
    input x;
    real x;
    begin
      u = 0.5 * (1.0 + tanh(x));
    end
  endfunction

  analog begin
    ut = $vt;
    // trim code from the pins
    code = 16.0 * u((V(TRIM4, VSS) - vtrim) / vtw)
         +  8.0 * u((V(TRIM3, VSS) - vtrim) / vtw)
         +  4.0 * u((V(TRIM2, VSS) - vtrim) / vtw)
         +  2.0 * u((V(TRIM1, VSS) - vtrim) / vtw)
         +  1.0 * u((V(TRIM0, VSS) - vtrim) / vtw);
    k = k16 - seg * (code - 16.0);

    // brown-out flag
    s = V(flg, VSS);
    f = u((s - 0.5) / 0.05);
    ksel = kt3 + (kt0 - kt3) * f;
    g = u((ksel * V(VOUT, VSS) - V(VREF, VSS)) / vcw) * u((V(VREF, VSS) - vrok) / vrw);
    w = u((s - g) / 0.02);
    // tdg ds/dt = (g - s) tdg / tau, tau = tdg falling (w = 1), tdr rising (w = 0)
    I(flg, VSS) <+ tdg * ddt(s) + (s - g) * (w + (1.0 - w) * tdg / tdr);
    I(BOR_N, VSS) <+ (V(BOR_N, VSS) - f * V(VOUT, VSS)) / rbo;

    // mode: sleep only while SLEEP is high and the flag is up
    m = u((V(SLEEP, VSS) - 0.5 * V(VOUT, VSS)) / vtw) * f;

    // divider and the flag's supply
    I(VOUT, VSS) <+ V(VOUT, VSS) * (1.0 / rdiv + m * (1.0 / rdivs - 1.0 / rdiv));
    I(VOUT, VSS) <+ V(VOUT, VSS) * (1.0 / rflag + m * (1.0 / rflags - 1.0 / rflag));

    // first stage
    gm = gm1 + m * (gm1s - gm1);
    il = ilim + m * (ilims - ilim);
    go = 1.0 / ro1 + m * (1.0 / ro1s - 1.0 / ro1);
    vs = vsg1 + m * (vsg1s - vsg1);
    vd = k * V(VOUT, VSS) - V(VREF, VSS);
    iota = il * tanh(gm * vd / il) - (V(gate, VSS) - (V(VIN, VSS) - vs)) * go;
    I(VIN, gate) <+ iota;

    // pass device
    vsg = V(VIN, gate);
    vsd = V(VIN, VOUT);
    vp = (vsg - vt0 + sigma * vsd) / np;
    ff = ekvf(vp, 2.0 * ut);
    fr = ekvf(vp - vsd, 2.0 * ut);
    ipass = is * (ff - fr) * (1.0 + lambda * abs(vsd));
    I(VIN, VOUT) <+ ipass;

    // Miller network and capacitances
    I(gate, rzm) <+ V(gate, rzm) / rz;
    I(rzm, VOUT) <+ cc * ddt(V(rzm, VOUT));
    I(gate, VIN) <+ cgs * ddt(V(gate, VIN));
    I(gate, VOUT) <+ cgd * ddt(V(gate, VOUT));
    I(VOUT, VSS) <+ cl * ddt(V(VOUT, VSS));

    // gate drive: sensor states sns, snss = dVIN/dt through each mode's pole, 1 V per V/us
    I(sns, VSS) <+ V(sns, VSS) + taud * ddt(V(sns, VSS)) - 1.0e-6 * ddt(V(VIN, VSS));
    I(snss, VSS) <+ V(snss, VSS) + tauds * ddt(V(snss, VSS)) - 1.0e-6 * ddt(V(VIN, VSS));
    I(VIN, gate) <+ 1.0e6 * ((1.0 - m) * kg * V(sns, VSS) + m * kgs * V(snss, VSS));
    I(VIN, rzm) <+ 1.0e6 * ((1.0 - m) * kr * V(sns, VSS) + m * krs * V(snss, VSS));
    I(VIN, VOUT) <+ 1.0e6 * ((1.0 - m) * ko * V(sns, VSS) + m * kos * V(snss, VSS));
    // direct terms: dVIN/dt past the sensor
    I(VIN, gate) <+ (cdg + m * (cdgs - cdg)) * ddt(V(VIN, VSS));
    I(VIN, rzm) <+ (cdr + m * (cdrs - cdr)) * ddt(V(VIN, VSS));
    I(VIN, VOUT) <+ (cdo + m * (cdos - cdo)) * ddt(V(VIN, VSS));

    // quiescent current
    I(VIN, VSS) <+ iq + m * (iqs - iq);
  end
endmodule
