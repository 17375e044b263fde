// bunker_rail: behavioural model of the bunker-rail LDO macro (Verilog-A, OpenVAF).
//
// Pins as the macro: VIN VOUT VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0.
// Continuous-time only (no cross, timer, transition, idtmod or absdelay).
// Every parameter is fitted by benches/model_bench.py from block benches of the
// transistors at one corner (extracted core, bias, divider and tap tree); the defaults
// below are the typical corner's fit (model bench at commit 397aeca, 4 digits) and only keep
// the module self-contained.
//
// Equations, node by node (currents leave the first node of each branch):
//   trim code   c   = sum_i 2^i * s(V(TRIMi) - vtrim),  s(x) = (1 + tanh(x / vtw)) / 2
//   divider     k   = k16 - seg * (c - 16)          (tap share of VOUT that the loop holds)
//               I(VOUT -> VSS) = VOUT / rdiv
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
//   gate drive  the VIN slope sensor: dVIN/dt through one pole (taud) pushes
//               kg, kr, ko times it into gate, rzm and VOUT (zero while VIN is still,
//               so it does not act on a load ramp)
//   quiescent   I(VIN -> VSS) = iq (bias, first stage and drive at idle)
`include "constants.vams"
`include "disciplines.vams"

module bunker_rail(VIN, VOUT, VSS, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0);
  inout VIN, VOUT, VSS, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
  electrical VIN, VOUT, VSS, VREF, TRIM4, TRIM3, TRIM2, TRIM1, TRIM0;
  electrical gate, rzm, sns;

  // first stage
  parameter real gm1    = 1.843e-5 from (0:inf);  // S, differential transconductance
  parameter real ilim   = 1.911e-6 from (0:inf);  // A, output current limit (tail)
  parameter real ro1    = 7.082e6 from (0:inf);   // ohm, output resistance at the gate
  parameter real vsg1   = 0.9728 from (0:inf);    // V, D1 below VIN (balance point)
  // pass device (204 fingers 18/1 um as one law)
  parameter real is     = 0.001049 from (0:inf);  // A, specific current
  parameter real vt0    = 1.071;                  // V, threshold (source-referred)
  parameter real np     = 1.744 from (0.5:inf);   // slope factor
  parameter real sigma  = -0.002768;              // DIBL: threshold drop per volt of VSD
  parameter real lambda = 0.2301 from [0:inf);    // 1/V, channel-length modulation
  // compensation and capacitances
  parameter real rz     = 4.872e4 from (0:inf);   // ohm
  parameter real cc     = 4.74e-11 from (0:inf);  // F
  parameter real cgs    = 4.807e-12 from [0:inf); // F, gate to VIN
  parameter real cgd    = 2.15e-12 from [0:inf);  // F, gate to VOUT
  parameter real cl     = 1.006e-10 from (0:inf); // F, load
  // divider and tap tree
  parameter real k16    = 0.6667 from (0:1);      // tap share at code 16
  parameter real seg    = 0.003;                  // share per code step
  parameter real rdiv   = 8.972e5 from (0:inf);   // ohm, string resistance
  parameter real vtrim  = 0.9;                    // V, TRIM switching level
  parameter real vtw    = 0.02 from (0:inf);      // V, width of the TRIM switching
  // gate drive (VIN slope sensor): current per unit dVIN/dt into each node
  parameter real kg     = 4.096e-12;              // F, into the gate
  parameter real kr     = 5.575e-11;              // F, into rzm (Cc's side of Rz)
  parameter real ko     = -5.667e-11;             // F, into VOUT
  parameter real taud   = 2.004e-5 from (0:inf);  // s, sensor pole
  // quiescent
  parameter real iq     = 2.801e-6 from [0:inf);  // A

  real code, k, vd, iota, vsg, vsd, vp, ut, ff, fr, ipass;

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

  analog begin
    ut = $vt;
    // trim code from the pins
    code = 16.0 * 0.5 * (1.0 + tanh((V(TRIM4, VSS) - vtrim) / vtw))
         +  8.0 * 0.5 * (1.0 + tanh((V(TRIM3, VSS) - vtrim) / vtw))
         +  4.0 * 0.5 * (1.0 + tanh((V(TRIM2, VSS) - vtrim) / vtw))
         +  2.0 * 0.5 * (1.0 + tanh((V(TRIM1, VSS) - vtrim) / vtw))
         +  1.0 * 0.5 * (1.0 + tanh((V(TRIM0, VSS) - vtrim) / vtw));
    k = k16 - seg * (code - 16.0);
    I(VOUT, VSS) <+ V(VOUT, VSS) / rdiv;

    // first stage
    vd = k * V(VOUT, VSS) - V(VREF, VSS);
    iota = ilim * tanh(gm1 * vd / ilim) - (V(gate, VSS) - (V(VIN, VSS) - vsg1)) / ro1;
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

    // gate drive: sensor state sns = dVIN/dt through one pole, 1 V per V/us
    I(sns, VSS) <+ V(sns, VSS) + taud * ddt(V(sns, VSS)) - 1.0e-6 * ddt(V(VIN, VSS));
    I(VIN, gate) <+ 1.0e6 * kg * V(sns, VSS);
    I(VIN, rzm) <+ 1.0e6 * kr * V(sns, VSS);
    I(VIN, VOUT) <+ 1.0e6 * ko * V(sns, VSS);

    // quiescent current
    I(VIN, VSS) <+ iq;
  end
endmodule
