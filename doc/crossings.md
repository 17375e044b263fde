# Crossings and mismatch runs

These runs are outside CI and outside the sign-off configuration; each was run once, as
listed, with `signoff sim` on at most 3 cores (`-j 3`). Scratch configurations and run
folders are under /tmp/xing2/, outside the repository. No figure comes from the model.

Three states of the design were run:

- **8ab98e0** (schematic): the transient gate drive (leaf cell drive) as first committed,
  the 2 uA tail with two-finger M3/M4, no booster, the loop sweep from 1 mHz.
- **5b0e0b6** (schematic): the drive as changed at f8b4c1d (sensor idle ~7 nA with a 30/2
  replica, no gate unit on the pull side); every other block, bench and measurement as at
  8ab98e0; the configuration adds the rows bias_startup_mismatch and phase_margin_high_vin.
- **c9c1eb1** (extracted core): the devices of 5b0e0b6, with the core (ota, pass, drive)
  drawn (layout/core.tcl) and simulated as Magic's extraction (capacitance only); the leaf
  schematics no longer carry estimated wire loads. Bias, divider and tap tree are
  schematics (xschem netlists with junction areas and estimated wire loads) in all three.

The runs named X (8ab98e0) were made in the working tree at 8ab98e0 after `make netlists`;
the drive netlist in each of their run folders is that of 8ab98e0. X-iq and every other run
were made in exported copies of each commit's tree (`git archive`, then `make netlists`,
and for c9c1eb1 `make layout`, in the copy): /tmp/xing2/src_8ab98e0, src_5b0e0b6 and
src_c9c1eb1. The loop bench at the eight crossings gave the same figures, to the last
printed digit, in the working tree and in the copy of 8ab98e0.

## The earlier record (previous design, d62be81 / 2f9702b)

- Every binding row held at all eight crossings with the 1 uA tail and the booster (worst:
  phase margin 72.6 deg at tt, 125 C, res high / cap low, 0 A; start-up 167.9 us at ss,
  -40 C). The stretch row psrr_1khz missed at every crossing (23.9 to 28.4 dB).
- R1: at ss, 5.5 V, -40 C and 1 mA the loop bench gave no phase margin: its sweep started
  at 1 Hz, above the dominant pole (0.53 Hz, DC loop gain 90.6 dB), and the measurement's
  check of the phase at the lowest frequency rejected the curve (-62.0 deg). The sweep now
  starts at 1 mHz (benches/loop.sp); the check is unchanged. With it: 84.8 / 106.5 deg at
  0 / 1 mA there.
- Over 20 mismatch samples at ss_cold the start-up time missed on sample 18: 212.7 us
  (limit 200 us; nominal 167.8 us). The start-up was slew-limited by the 1 uA tail: t_171 x
  I_tail stayed between 100 and 120 us uA for every sample, and the tail, a copy of the bias
  current, was 0.52 uA on sample 18 (bias mismatch spread 0.71x to 1.15x at ss_cold).
- The fast-event benches (linestep, line, release, loadstep, smallstep) were not run at the
  crossings then.

## The crossings

A scratch configuration holds `include = ".../signoff/bunker_rail.toml"` (the working
tree's, or the copy's) and eight `[[corner]]` entries. vlogic (the TRIM pins' high level)
follows the process as in the locked corners.

| crossing | process | VIN (V) | temp (C) | res | cap | vlogic (V) |
|---|---|---|---|---|---|---|
| ss_5v5_cold | ss | 5.5 | -40 | high | high | 1.62 |
| ff_2v0_hot | ff | 2.0 | 125 | low | low | 1.98 |
| ff_2v0_cold | ff | 2.0 | -40 | low | low | 1.98 |
| ss_2v0_hot | ss | 2.0 | 125 | high | high | 1.62 |
| tt_cold_rlo_chi | tt | 3.3 | -40 | low | high | 1.8 |
| tt_hot_rhi_clo | tt | 3.3 | 125 | high | low | 1.8 |
| sf_3v3 | sf | 3.3 | 27 | typical | typical | 1.8 |
| fs_3v3 | fs | 3.3 | 27 | typical | typical | 1.8 |

The dropout, startup, linestep and line decks fix VIN (their rows give the reason), so for
them a crossing sets only process, temperature and passives: ss_5v5_cold repeats ss_cold
and ff_2v0_hot repeats ff_hot (the same figures to the last digit at 5b0e0b6 and c9c1eb1),
and ss_2v0_hot is ss_cold at 125 C. iq was run at each crossing's process, temperature and
passives with VIN at 3.3 V; its rows hold at tt only, and the figures are set against them
for information.

Runs (CROSS = ss_5v5_cold,ff_2v0_hot,ff_2v0_cold,ss_2v0_hot,tt_cold_rlo_chi,tt_hot_rhi_clo,sf_3v3,fs_3v3;
BENCH in loop, bias, offset, dropout, psrr, codes, startup, whole, ramp, linestep, line,
release, loadstep, smallstep, each at its own `at` values: loop and line at iload 0 and
1 mA, bias at tramp 10 us and 1 ms):

- X-BENCH (8ab98e0), from /work/main: `signoff sim /tmp/xing2/cross.toml BENCH --corner CROSS -j 3 --out /tmp/xing2/x_BENCH`
- X-iq (8ab98e0), from /tmp/xing2/src_8ab98e0: `signoff sim /tmp/xing2/cross_8ab98e0.toml iq --corner CROSS --at vdd=3.3 -j 3 --out /tmp/xing2/A_x_iq`
- XB-BENCH (5b0e0b6), from /tmp/xing2/src_5b0e0b6: `signoff sim /tmp/xing2/cross_5b0e0b6.toml BENCH --corner CROSS -j 3 --out /tmp/xing2/B_x_BENCH`
- XH-BENCH (c9c1eb1), from /tmp/xing2/src_c9c1eb1: `signoff sim /tmp/xing2/cross_c9c1eb1.toml BENCH --corner CROSS -j 3 --out /tmp/xing2/H_x_BENCH`
- XB-iq and XH-iq as X-iq, with each copy's configuration.
- C-BENCH (the three locked corners, for reference), in each copy:
  `signoff sim signoff/bunker_rail.toml BENCH --corner tt,ss_cold,ff_hot -j 3 --out /tmp/xing2/COMMIT_c_BENCH`
  (BENCH as above and iq, here at each corner's own VIN)

Limits are those of signoff/bunker_rail.limits.toml and of the project's own rows in
signoff/bunker_rail.toml. A figure in bold misses its row.

### 8ab98e0 at the crossings (schematic)

| bench | row and limit | ss_5v5_cold | ff_2v0_hot | ff_2v0_cold | ss_2v0_hot | tt_cold_rlo_chi | tt_hot_rhi_clo | sf_3v3 | fs_3v3 | result | run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bias | bias_startup <= 20 us (10 us ramp) | -5.69 | -2.29 | -1.42 | -1.70 | -3.99 | -4.49 | -4.03 | -4.36 | pass | X-bias |
| bias | bias_startup <= 20 us (1 ms ramp) | -10.6 | -382.3 | -284.1 | -350.1 | -503.0 | -573.1 | -508.4 | -556.5 | pass | X-bias |
| loop | phase_margin >= 45 deg (0 A) | 80.5 | 63.8 | 80.7 | 63.3 | 81.0 | 62.7 | 72.3 | 72.5 | pass | X-loop |
| loop | phase_margin >= 45 deg (1 mA) | 124.7 | 121.1 | 121.1 | 121.9 | 123.0 | 125.0 | 124.3 | 123.9 | pass | X-loop |
| whole | regulates <= 2 % | 0.110 | 0.261 | 0.094 | 0.224 | 0.092 | 0.243 | 0.117 | 0.132 | pass | X-whole |
| startup | startup_time <= 200 us | 79.4 | 40.7 | 55.7 | 58.5 | 66.6 | 50.3 | 59.6 | 58.6 | pass | X-startup |
| startup | startup_peak <= 1.90 V | 1.8000 | 1.8004 | 1.8003 | 1.8000 | 1.8003 | 1.8000 | 1.8000 | 1.8000 | pass | X-startup |
| codes | trim_span_up >= 6 % | 7.26 | 7.19 | 7.29 | 7.17 | 7.29 | 7.17 | 7.24 | 7.24 | pass | X-codes |
| codes | trim_span_down >= 6 % | 6.73 | 6.69 | 6.76 | 6.67 | 6.76 | 6.66 | 6.72 | 6.72 | pass | X-codes |
| codes | trim_step <= 0.5 % | 0.484 | 0.478 | 0.486 | 0.476 | 0.486 | 0.478 | 0.483 | 0.483 | pass | X-codes |
| offset | sys_offset -1 to +1 mV | -0.036 | +0.138 | -0.102 | -0.026 | -0.024 | +0.093 | -0.000 | +0.009 | pass | X-offset |
| offset | offset_drift (reported) | 2.04 | 4.74 | 1.72 | 4.41 | 1.49 | 4.44 | 2.26 | 2.50 | reported | X-offset |
| dropout | dropout >= 1.76 V | 1.7989 | 1.7976 | 1.7991 | 1.7974 | 1.7992 | 1.7973 | 1.7983 | 1.7984 | pass | X-dropout |
| psrr | psrr_100hz >= 40 dB | 57.3 | 57.7 | 63.1 | 57.3 | 65.5 | 64.0 | 65.1 | 64.7 | pass | X-psrr |
| psrr | psrr_1khz >= 40 dB (stretch) | **36.2** | 48.4 | 47.3 | **38.3** | 41.7 | 40.8 | 42.2 | 40.2 | stretch missed at 2 | X-psrr |
| ramp | load_undershoot <= 100 mV | 8.4 | 11.3 | 6.3 | 15.2 | 7.0 | 13.5 | 9.5 | 9.6 | pass | X-ramp |
| ramp | load_recovery <= 1 % | 0.122 | 0.279 | 0.108 | 0.254 | 0.093 | 0.250 | 0.135 | 0.148 | pass | X-ramp |
| iq | iq <= 9 uA, VIN 3.3 V (row at tt only) | 3.67 | 6.10 | 4.75 | 4.74 | 4.82 | 4.67 | 4.71 | 4.61 | within 9 uA | X-iq |
| iq | iq_stretch <= 5 uA (row at tt only) | 3.67 | **6.10** | 4.75 | 4.74 | 4.82 | 4.67 | 4.71 | 4.61 | above 5 uA at ff_2v0_hot (row at tt only) | X-iq |
| linestep | line_step_peak <= 1.98 V | **1.9885** | **2.0388** | 1.9667 | **2.0745** | 1.9764 | **2.0593** | **2.0017** | **2.0207** | MISS at 6 | X-linestep |
| linestep | line_step_dip >= 1.62 V | 1.7773 | 1.7648 | 1.7692 | 1.7719 | 1.7732 | 1.7690 | 1.7698 | 1.7735 | pass | X-linestep |
| line | line_peak <= 1.98 V (0 A) | 1.9757 | **2.0353** | 1.9746 | **2.0465** | 1.9763 | **2.0451** | **1.9875** | **2.0060** | MISS at 5 | X-line |
| line | line_peak <= 1.98 V (1 mA) | **1.9830** | **2.0368** | 1.9643 | **2.0694** | 1.9729 | **2.0559** | **1.9980** | **2.0175** | MISS at 6 | X-line |
| line | line_dip >= 1.62 V (0 A) | 1.6781 | 1.6811 | 1.6731 | 1.6785 | 1.6732 | 1.6727 | 1.6623 | 1.6761 | pass | X-line |
| line | line_dip >= 1.62 V (1 mA) | 1.6614 | 1.6419 | 1.6800 | **1.6170** | 1.6795 | 1.6263 | 1.6628 | 1.6498 | MISS at 1 | X-line |
| release | release_peak <= 1.98 V | **2.0173** | **1.9984** | **1.9884** | **1.9989** | **2.0006** | **2.1514** | **2.0600** | **2.0592** | MISS at 8 | X-release |
| release | release_dip >= 1.62 V | 1.7002 | 1.7014 | 1.7529 | 1.6809 | 1.7285 | **1.6193** | **1.5979** | **1.6101** | MISS at 3 | X-release |
| loadstep | loadstep_dip >= 1.62 V | **1.5368** | **1.4210** | **1.5697** | **1.3751** | **1.5789** | **1.3491** | **1.4852** | **1.4859** | MISS at 8 | X-loadstep |
| loadstep | loadstep_peak <= 1.98 V | 1.8011 | 1.8026 | 1.8011 | 1.8020 | 1.8011 | 1.8022 | 1.8012 | 1.8013 | pass | X-loadstep |
| smallstep | smallstep_ring <= 30 % | 21.7 | 0.0 | 3.2 | 0.0 | 19.5 | 20.8 | 20.1 | 20.1 | pass | X-smallstep |

### c9c1eb1 at the crossings (extracted core)

| bench | row and limit | ss_5v5_cold | ff_2v0_hot | ff_2v0_cold | ss_2v0_hot | tt_cold_rlo_chi | tt_hot_rhi_clo | sf_3v3 | fs_3v3 | result | run |
|---|---|---|---|---|---|---|---|---|---|---|---|
| bias | bias_startup <= 20 us (10 us ramp) | -5.69 | -2.29 | -1.42 | -1.70 | -3.99 | -4.49 | -4.03 | -4.36 | pass | XH-bias |
| bias | bias_startup <= 20 us (1 ms ramp) | -10.6 | -382.3 | -284.1 | -350.1 | -503.0 | -573.1 | -508.4 | -556.5 | pass | XH-bias |
| loop | phase_margin >= 45 deg (0 A) | 81.0 | 64.8 | 81.4 | 64.1 | 81.5 | 63.5 | 73.0 | 73.1 | pass | XH-loop |
| loop | phase_margin >= 45 deg (1 mA) | 124.3 | 120.8 | 120.8 | 121.6 | 122.7 | 124.6 | 123.9 | 123.5 | pass | XH-loop |
| whole | regulates <= 2 % | 0.115 | 0.268 | 0.096 | 0.230 | 0.095 | 0.251 | 0.122 | 0.136 | pass | XH-whole |
| startup | startup_time <= 200 us | 82.0 | 42.1 | 57.7 | 60.2 | 68.5 | 52.1 | 61.2 | 60.6 | pass | XH-startup |
| startup | startup_peak <= 1.90 V | 1.8000 | 1.8004 | 1.8003 | 1.8000 | 1.8003 | 1.8000 | 1.8000 | 1.8000 | pass | XH-startup |
| codes | trim_span_up >= 6 % | 7.26 | 7.19 | 7.29 | 7.17 | 7.29 | 7.17 | 7.24 | 7.24 | pass | XH-codes |
| codes | trim_span_down >= 6 % | 6.73 | 6.69 | 6.76 | 6.66 | 6.76 | 6.66 | 6.72 | 6.72 | pass | XH-codes |
| codes | trim_step <= 0.5 % | 0.484 | 0.478 | 0.486 | 0.476 | 0.486 | 0.478 | 0.483 | 0.483 | pass | XH-codes |
| offset | sys_offset -1 to +1 mV | -0.038 | +0.122 | -0.107 | -0.052 | -0.026 | +0.074 | -0.002 | +0.008 | pass | XH-offset |
| offset | offset_drift (reported) | 2.15 | 4.90 | 1.77 | 4.55 | 1.55 | 4.62 | 2.35 | 2.58 | reported | XH-offset |
| dropout | dropout >= 1.76 V | 1.7988 | 1.7975 | 1.7991 | 1.7973 | 1.7992 | 1.7972 | 1.7983 | 1.7983 | pass | XH-dropout |
| psrr | psrr_100hz >= 40 dB | 59.7 | 57.4 | 62.8 | 56.8 | 69.8 | 68.1 | 69.5 | 68.9 | pass | XH-psrr |
| psrr | psrr_1khz >= 40 dB (stretch) | **39.9** | 62.7 | 56.6 | 47.1 | 47.5 | 46.3 | 47.7 | 46.1 | stretch missed at 1 | XH-psrr |
| ramp | load_undershoot <= 100 mV | 8.7 | 11.8 | 6.6 | 15.7 | 7.3 | 14.1 | 9.9 | 10.0 | pass | XH-ramp |
| ramp | load_recovery <= 1 % | 0.129 | 0.289 | 0.111 | 0.262 | 0.096 | 0.260 | 0.141 | 0.153 | pass | XH-ramp |
| iq | iq <= 9 uA, VIN 3.3 V (row at tt only) | 3.77 | 6.37 | 4.91 | 4.92 | 4.96 | 4.87 | 4.89 | 4.75 | within 9 uA | XH-iq |
| iq | iq_stretch <= 5 uA (row at tt only) | 3.77 | **6.37** | 4.91 | 4.92 | 4.96 | 4.87 | 4.89 | 4.75 | above 5 uA at ff_2v0_hot (row at tt only) | XH-iq |
| linestep | line_step_peak <= 1.98 V | 1.9572 | **1.9996** | 1.9412 | **2.0279** | 1.9484 | **2.0167** | 1.9690 | **1.9854** | MISS at 4 | XH-linestep |
| linestep | line_step_dip >= 1.62 V | 1.7721 | 1.7577 | 1.7640 | 1.7654 | 1.7676 | 1.7622 | 1.7635 | 1.7675 | pass | XH-linestep |
| line | line_peak <= 1.98 V (0 A) | 1.9401 | **1.9937** | 1.9355 | **1.9996** | 1.9363 | **2.0002** | 1.9548 | 1.9708 | MISS at 3 | XH-line |
| line | line_peak <= 1.98 V (1 mA) | 1.9544 | **1.9967** | 1.9387 | **2.0221** | 1.9454 | **2.0118** | 1.9655 | **1.9814** | MISS at 4 | XH-line |
| line | line_dip >= 1.62 V (0 A) | 1.6883 | 1.6809 | 1.6844 | 1.6655 | 1.6829 | 1.6695 | 1.6760 | 1.6872 | pass | XH-line |
| line | line_dip >= 1.62 V (1 mA) | 1.6236 | 1.6217 | 1.6598 | **1.5783** | 1.6482 | **1.5942** | 1.6296 | **1.6176** | MISS at 3 | XH-line |
| release | release_peak <= 1.98 V | **2.0226** | **1.9984** | **1.9900** | **1.9989** | **2.0052** | **2.1591** | **2.0658** | **2.0650** | MISS at 8 | XH-release |
| release | release_dip >= 1.62 V | 1.7020 | 1.7127 | 1.7587 | 1.6929 | 1.7305 | **1.6165** | **1.6027** | **1.6131** | MISS at 3 | XH-release |
| loadstep | loadstep_dip >= 1.62 V | **1.5279** | **1.4120** | **1.5619** | **1.3621** | **1.5718** | **1.3343** | **1.4759** | **1.4766** | MISS at 8 | XH-loadstep |
| loadstep | loadstep_peak <= 1.98 V | 1.8012 | 1.8027 | 1.8011 | 1.8020 | 1.8011 | 1.8023 | 1.8012 | 1.8013 | pass | XH-loadstep |
| smallstep | smallstep_ring <= 30 % | 12.5 | 0.0 | 0.0 | 0.0 | 12.9 | 11.6 | 11.5 | 11.1 | pass | XH-smallstep |

The loop run of c9c1eb1 also held the row phase_margin_high_vin (VIN 5.5 V) at every
crossing: worst 63.0 deg at ss_2v0_hot's process, temperature and passives, 0 A. Its bias
run also held bias_startup_mismatch (20 samples) at every crossing: 320 values, worst
-1.36 us (ff_2v0_cold, 10 us ramp, sample 13), all within 20 us. The 5b0e0b6 runs (XB)
are in the table of worst figures below.

### The three locked corners (reference)

| bench | row and limit | 8ab98e0 (schematic): tt / ss_cold / ff_hot | c9c1eb1 (extracted core): tt / ss_cold / ff_hot | run |
|---|---|---|---|---|
| bias | bias_startup <= 20 us (10 us ramp) | -4.20 / -0.95 / -6.12 | -4.20 / -0.95 / -6.12 | C-bias |
| bias | bias_startup <= 20 us (1 ms ramp) | -533.0 / -248.7 / -15.6 | -533.0 / -248.7 / -15.6 | C-bias |
| loop | phase_margin >= 45 deg (0 A) | 72.4 / 80.9 / 63.8 | 73.1 / 81.5 / 64.5 | C-loop |
| loop | phase_margin >= 45 deg (1 mA) | 124.1 / 121.2 / 126.1 | 123.8 / 120.9 / 125.7 | C-loop |
| whole | regulates <= 2 % | 0.124 / 0.078 / 0.414 | 0.128 / 0.080 / 0.444 | C-whole |
| startup | startup_time <= 200 us | 59.3 / 79.4 / 40.7 | 61.1 / 82.0 / 42.1 | C-startup |
| startup | startup_peak <= 1.90 V | 1.8000 / 1.8000 / 1.8004 | 1.8000 / 1.8000 / 1.8004 | C-startup |
| codes | trim_span_up >= 6 % | 7.24 / 7.26 / 7.20 | 7.24 / 7.26 / 7.20 | C-codes |
| codes | trim_span_down >= 6 % | 6.72 / 6.73 / 6.69 | 6.72 / 6.73 / 6.69 | C-codes |
| codes | trim_step <= 0.5 % | 0.483 / 0.483 / 0.480 | 0.483 / 0.483 / 0.480 | C-codes |
| offset | sys_offset -1 to +1 mV | +0.004 / -0.159 / +0.620 | +0.003 / -0.165 / +0.654 | C-offset |
| offset | offset_drift (reported) | 2.36 / 1.69 / 6.68 | 2.45 / 1.74 / 7.19 | C-offset |
| dropout | dropout >= 1.76 V | 1.7984 / 1.7989 / 1.7976 | 1.7983 / 1.7988 / 1.7975 | C-dropout |
| psrr | psrr_100hz >= 40 dB | 64.9 / 62.4 / 57.3 | 69.2 / 61.4 / 57.9 | C-psrr |
| psrr | psrr_1khz >= 40 dB (stretch) | 41.3 / **37.0** / **39.7** | 47.0 / 44.3 / 42.8 | C-psrr |
| ramp | load_undershoot <= 100 mV | 9.5 / 8.7 / 11.0 | 9.9 / 9.1 / 11.5 | C-ramp |
| ramp | load_recovery <= 1 % | 0.141 / 0.104 / 0.385 | 0.146 / 0.107 / 0.415 | C-ramp |
| iq | iq <= 9 uA, VIN 3.3 V (row at tt only) | 4.65 / 3.61 / 6.46 | 4.81 / 3.68 / 6.84 | C-iq |
| iq | iq_stretch <= 5 uA (row at tt only) | 4.65 / 3.61 / **6.46** | 4.81 / 3.68 / **6.84** | C-iq |
| linestep | line_step_peak <= 1.98 V | **2.0113** / **1.9885** / **2.0388** | 1.9774 / 1.9572 / **1.9996** | C-linestep |
| linestep | line_step_dip >= 1.62 V | 1.7717 / 1.7773 / 1.7648 | 1.7656 / 1.7721 / 1.7577 | C-linestep |
| line | line_peak <= 1.98 V (0 A) | **1.9969** / 1.9757 / **2.0353** | 1.9628 / 1.9401 / **1.9937** | C-line |
| line | line_peak <= 1.98 V (1 mA) | **2.0079** / **1.9830** / **2.0368** | 1.9735 / 1.9544 / **1.9967** | C-line |
| line | line_dip >= 1.62 V (0 A) | 1.6686 / 1.6781 / 1.6811 | 1.6816 / 1.6883 / 1.6809 | C-line |
| line | line_dip >= 1.62 V (1 mA) | 1.6566 / 1.6614 / 1.6419 | 1.6237 / 1.6236 / 1.6217 | C-line |
| release | release_peak <= 1.98 V | **2.0596** / **1.9915** / **2.1232** | **2.0654** / **1.9928** / **2.1299** | C-release |
| release | release_dip >= 1.62 V | **1.6033** / 1.7468 / 1.6473 | **1.6072** / 1.7521 / 1.6467 | C-release |
| loadstep | loadstep_dip >= 1.62 V | **1.4858** / **1.5373** / **1.4184** | **1.4765** / **1.5291** / **1.4093** | C-loadstep |
| loadstep | loadstep_peak <= 1.98 V | 1.8012 / 1.8007 / 1.8044 | 1.8013 / 1.8008 / 1.8047 | C-loadstep |
| smallstep | smallstep_ring <= 30 % | 20.1 / 6.7 / 22.0 | 11.2 / 1.6 / 12.2 | C-smallstep |

### Worst of each row

| bench: row and limit | 8ab98e0 crossings (schematic) | 5b0e0b6 crossings (schematic) | c9c1eb1 crossings (extracted core) | c9c1eb1 locked corners (extracted core) |
|---|---|---|---|---|
| bias: bias_startup <= 20 us (10 us ramp) | -1.42 ff_2v0_cold | -1.42 ff_2v0_cold | -1.42 ff_2v0_cold | -0.95 ss_cold |
| bias: bias_startup <= 20 us (1 ms ramp) | -10.6 ss_5v5_cold | -10.6 ss_5v5_cold | -10.6 ss_5v5_cold | -15.6 ff_hot |
| loop: phase_margin >= 45 deg (0 A) | 62.7 tt_hot_rhi_clo | 62.9 tt_hot_rhi_clo | 63.5 tt_hot_rhi_clo | 64.5 ff_hot |
| loop: phase_margin >= 45 deg (1 mA) | 121.1 ff_2v0_cold | 121.1 ff_2v0_cold | 120.8 ff_2v0_cold | 120.9 ss_cold |
| whole: regulates <= 2 % | 0.261 ff_2v0_hot | 0.269 ff_2v0_hot | 0.268 ff_2v0_hot | 0.444 ff_hot |
| startup: startup_time <= 200 us | 79.4 ss_5v5_cold | 78.8 ss_5v5_cold | 82.0 ss_5v5_cold | 82.0 ss_cold |
| startup: startup_peak <= 1.90 V | 1.8004 ff_2v0_hot | 1.8004 ff_2v0_hot | 1.8004 ff_2v0_hot | 1.8004 ff_hot |
| codes: trim_span_up >= 6 % | 7.17 ss_2v0_hot | 7.17 ss_2v0_hot | 7.17 ss_2v0_hot | 7.20 ff_hot |
| codes: trim_span_down >= 6 % | 6.66 tt_hot_rhi_clo | 6.66 tt_hot_rhi_clo | 6.66 tt_hot_rhi_clo | 6.69 ff_hot |
| codes: trim_step <= 0.5 % | 0.486 tt_cold_rlo_chi | 0.486 tt_cold_rlo_chi | 0.486 tt_cold_rlo_chi | 0.483 ss_cold |
| offset: sys_offset -1 to +1 mV | +0.138 ff_2v0_hot | +0.139 ff_2v0_hot | +0.122 ff_2v0_hot | +0.654 ff_hot |
| offset: offset_drift (reported) | 4.74 ff_2v0_hot | 4.91 ff_2v0_hot | 4.90 ff_2v0_hot | 7.19 ff_hot |
| dropout: dropout >= 1.76 V | 1.7973 tt_hot_rhi_clo | 1.7972 tt_hot_rhi_clo | 1.7972 tt_hot_rhi_clo | 1.7975 ff_hot |
| psrr: psrr_100hz >= 40 dB | 57.3 ss_5v5_cold | 56.7 ss_2v0_hot | 56.8 ss_2v0_hot | 57.9 ff_hot |
| psrr: psrr_1khz >= 40 dB (stretch) | **36.2** ss_5v5_cold | 40.2 ss_5v5_cold | **39.9** ss_5v5_cold | 42.8 ff_hot |
| ramp: load_undershoot <= 100 mV | 15.2 ss_2v0_hot | 15.2 ss_2v0_hot | 15.7 ss_2v0_hot | 11.5 ff_hot |
| ramp: load_recovery <= 1 % | 0.279 ff_2v0_hot | 0.289 ff_2v0_hot | 0.289 ff_2v0_hot | 0.415 ff_hot |
| iq: iq <= 9 uA, VIN 3.3 V (row at tt only) | 6.10 ff_2v0_hot | 6.38 ff_2v0_hot | 6.37 ff_2v0_hot | 6.84 ff_hot |
| iq: iq_stretch <= 5 uA (row at tt only) | **6.10** ff_2v0_hot | **6.38** ff_2v0_hot | **6.37** ff_2v0_hot | **6.84** ff_hot |
| linestep: line_step_peak <= 1.98 V | **2.0745** ss_2v0_hot | **2.0217** ss_2v0_hot | **2.0279** ss_2v0_hot | **1.9996** ff_hot |
| linestep: line_step_dip >= 1.62 V | 1.7648 ff_2v0_hot | 1.7556 ff_2v0_hot | 1.7577 ff_2v0_hot | 1.7577 ff_hot |
| line: line_peak <= 1.98 V (0 A) | **2.0465** ss_2v0_hot | **1.9942** ss_2v0_hot | **2.0002** tt_hot_rhi_clo | **1.9937** ff_hot |
| line: line_peak <= 1.98 V (1 mA) | **2.0694** ss_2v0_hot | **2.0154** ss_2v0_hot | **2.0221** ss_2v0_hot | **1.9967** ff_hot |
| line: line_dip >= 1.62 V (0 A) | 1.6623 sf_3v3 | 1.6709 sf_3v3 | 1.6655 ss_2v0_hot | 1.6809 ff_hot |
| line: line_dip >= 1.62 V (1 mA) | **1.6170** ss_2v0_hot | **1.5949** ss_2v0_hot | **1.5783** ss_2v0_hot | 1.6217 ff_hot |
| release: release_peak <= 1.98 V | **2.1514** tt_hot_rhi_clo | **2.1511** tt_hot_rhi_clo | **2.1591** tt_hot_rhi_clo | **2.1299** ff_hot |
| release: release_dip >= 1.62 V | **1.5979** sf_3v3 | **1.6027** sf_3v3 | **1.6027** sf_3v3 | **1.6072** tt |
| loadstep: loadstep_dip >= 1.62 V | **1.3491** tt_hot_rhi_clo | **1.3491** tt_hot_rhi_clo | **1.3343** tt_hot_rhi_clo | **1.4093** ff_hot |
| loadstep: loadstep_peak <= 1.98 V | 1.8026 ff_2v0_hot | 1.8027 ff_2v0_hot | 1.8027 ff_2v0_hot | 1.8047 ff_hot |
| smallstep: smallstep_ring <= 30 % | 21.7 ss_5v5_cold | 21.6 ss_5v5_cold | 12.9 tt_cold_rlo_chi | 12.2 ff_hot |

What the crossings show:

- Every binding row of the specification (phase margin, PSRR at 100 Hz, regulation,
  dropout, start-up, trim, offset, load ramp, bias start-up) holds at all eight crossings in
  all three states.
- psrr_1khz (stretch): misses at ss_5v5_cold at 8ab98e0 (36.2 dB; also 38.3 dB at
  ss_2v0_hot) and at c9c1eb1 (39.9 dB); 40.2 dB there at 5b0e0b6.
- iq: within 9 uA at every crossing; above 5 uA only at ff, 125 C (6.37 uA at c9c1eb1, VIN
  3.3 V). Both iq rows hold at tt alone (4.81 uA at c9c1eb1).
- The fast events are worst at 125 C with slow devices or with res high / cap low, which no
  locked corner has. At c9c1eb1: line_step_peak 2.028 V and line_peak 2.022 V (1 mA) at
  ss_2v0_hot against 2.000 / 1.997 V at ff_hot; release_peak 2.159 V and loadstep_dip
  1.334 V at tt_hot_rhi_clo against 2.130 / 1.409 V at ff_hot; release_dip 1.603 V at
  sf_3v3 against 1.607 V at tt.
- line_dip (1 mA) holds at the three locked corners (c9c1eb1: 1.624 / 1.624 / 1.622 V at
  tt / ss_cold / ff_hot) but misses at three crossings: ss_2v0_hot 1.578 V, tt_hot_rhi_clo
  1.594 V and fs_3v3 1.618 V. At 5b0e0b6 it missed at ss_2v0_hot (1.595 V) and
  tt_hot_rhi_clo (1.611 V), at 8ab98e0 at ss_2v0_hot only (1.617 V).
- smallstep_ring holds everywhere: worst 12.9 % at tt_cold_rlo_chi on the extracted core,
  21.6 % at ss_5v5_cold on the schematic of 5b0e0b6; at c9c1eb1 the edges at ff_2v0_hot,
  ff_2v0_cold and ss_2v0_hot are overdamped (below 0.01 %). Near no load a 100 uA step in
  100 ns moves VOUT by 98 to 245 mV at c9c1eb1 (exc_10u_110u_mv and exc_110u_10u_mv; no row
  holds these).

The 125 C case was run as own rows in a scratch configuration: 5b0e0b6's configuration plus
rows line_dip_hot, line_peak_hot and line_step_peak_hot, each with `temp = 125` in `at`,
from /tmp/xing2/src_5b0e0b6: `signoff sim /tmp/xing2/ownrow.toml line --corner tt,ss_cold,ff_hot -j 3 --out /tmp/xing2/own_line`,
and the same for linestep (`--out /tmp/xing2/own_linestep`). At ss_cold with 125 C they
gave the ss_2v0_hot figures exactly (line vmin 1.595 V and vmax 2.015 V at 1 mA, linestep
vpeak 2.022 V); at tt with 125 C (typical passives) 1.615, 2.003 and 2.008 V. All three
rows missed. They were not run on c9c1eb1, where the ss_2v0_hot figures above are the ones
that line_dip_hot would read at ss_cold. The miss at fs_3v3 (process skew, 27 C) cannot be
reached through `at`.

## Mismatch: 20 fixed seeds at ss_cold and ff_hot

A second scratch configuration (including each copy's signoff/bunker_rail.toml) adds
copies of bias_startup (both ramps), startup_time, startup_peak and phase_margin (1 mA only)
with `samples = 20`. Sample N runs with `.option seed=N`; each command also ran the rows'
nominal (no-mismatch) runs.

| bench | corner | figure | 8ab98e0 (schematic): 20 samples (worst seed) | 5b0e0b6 (schematic) | c9c1eb1 (extracted core) | limit | result |
|---|---|---|---|---|---|---|---|
| bias, 10 us ramp | ss_cold | delay_us | -1.03 to -0.89 us (13) | the same | the same | <= 20 us | pass |
| bias, 1 ms ramp | ss_cold | delay_us | -251.5 to -246.1 us (16) | the same | the same | <= 20 us | pass |
| bias, 10 us ramp | ff_hot | delay_us | -6.18 to -6.07 us (2) | the same | the same | <= 20 us | pass |
| bias, 1 ms ramp | ff_hot | delay_us | -16.61 to -14.70 us (18) | the same | the same | <= 20 us | pass |
| startup | ss_cold | t_171_us | 54.5 to 108.3 us (18) | 55.4 to 107.9 us (18) | 66.8 to 107.4 us (18) | <= 200 us | pass |
| startup | ss_cold | vpeak_v | 1.7900 to 1.8072 V (7) | 1.7900 to 1.8093 V (20) | 1.7890 to 1.8081 V (4) | <= 1.90 V | pass |
| startup | ff_hot | t_171_us | 33.0 to 48.4 us (14) | 33.2 to 48.2 us (14) | 36.8 to 48.6 us (18) | <= 200 us | pass |
| startup | ff_hot | vpeak_v | 1.7900 to 1.8086 V (7) | 1.7903 to 1.8108 V (20) | 1.7895 to 1.8103 V (4) | <= 1.90 V | pass |
| loop, 1 mA | ss_cold | pm_deg | 113.0 to 130.1 deg (20) | 112.9 to 130.2 deg (20) | 113.5 to 127.8 deg (18) | >= 45 deg | pass |
| loop, 1 mA | ff_hot | pm_deg | 120.2 to 131.9 deg (20) | 120.2 to 131.8 deg (20) | 120.6 to 130.3 deg (18) | >= 45 deg | pass |

The bias cell is the same in all three states and in the earlier record, and gives the
same samples as there. Start-up at ss_cold (nominal 79.4 / 78.8 / 82.0 us) reaches at
most 108.3 us, with seed 18 the slowest as with the 1 uA tail: the 2 uA tail leaves 1.85x
margin to the limit on the worst sample. A seed does not draw the same die on the
schematic and on the extracted core, whose netlist holds the core's devices differently
(sample 1 at ss_cold: 80.2 us on the schematic of 5b0e0b6, 66.8 us extracted). The peak on
start-up stays within the untrimmed spread of VOUT (1.79 to 1.81 V).

Runs, in each copy (COMMIT 8ab98e0, 5b0e0b6, c9c1eb1 with TAG A, B, H):

- M-BENCH-CORNER: `signoff sim /tmp/xing2/mm_COMMIT.toml BENCH --corner CORNER --samples 20 -j 3 --out /tmp/xing2/TAG_mm_BENCH_CORNER`
  for BENCH in bias, startup, loop and CORNER in ss_cold, ff_hot

Time per run, 20 samples and the nominal runs, `-j 3`, wall / CPU:

| bench | 8ab98e0 ss_cold | 8ab98e0 ff_hot | 5b0e0b6 ss_cold | 5b0e0b6 ff_hot | c9c1eb1 ss_cold | c9c1eb1 ff_hot |
|---|---|---|---|---|---|---|
| bias (both ramps) | 8.9 / 24 s | 7.8 / 22 s | 8.1 / 22 s | 6.8 / 19 s | 7.7 / 21 s | 7.3 / 20 s |
| startup | 44.5 / 131 s | 46.5 / 135 s | 47.3 / 137 s | 46.6 / 136 s | 124.1 / 354 s | 132.7 / 382 s |
| loop (1 mA samples) | 21.8 / 58 s | 9.2 / 24 s | 21.2 / 60 s | 9.1 / 25 s | 52.8 / 146 s | 24.0 / 60 s |

## Not run

- The startramp bench (startup_slow_peak) and the trim bench (vout_trimmed,
  vout_untrimmed) at the crossings.
- Mismatch at the crossings, except bias_startup_mismatch, which the bias runs of 5b0e0b6
  and c9c1eb1 held at every crossing (worst -1.36 us in both); mismatch of any bench other
  than bias, startup and loop at 1 mA; the loop at 0 A over mismatch; the fast-event benches
  over mismatch.
- The own rows above on c9c1eb1, and `signoff run` with them (only `signoff sim` of the line
  and linestep benches on 5b0e0b6).
- The model (not built); an extracted bias cell, divider or tap tree (not drawn).

## The sleep mode and the flag at the crossings (b29ca6a, extracted core)

We ran the benches that came with the sleep mode and the flag once at the eight crossings,
on the tree of b29ca6a (the core as Magic's extraction, the other blocks as schematics), with
a scratch configuration (/tmp/xing3/cross.toml: `include` of signoff/bunker_rail.toml and
the eight `[[corner]]` entries above):

- XS: `signoff sim /tmp/xing3/cross.toml sleep sleeploop sleepstep sleepstart bor fastup restart --corner CROSS --samples 0 -j 6 --out /tmp/xing3/x_new`
- XF: `signoff sim /tmp/xing3/cross.toml line --corner fs_3v3 --at iload=1e-3 -j 6 --out /tmp/xing3/x_line_fs`
- MS: the sleep bench over 20 mismatch samples at ss_cold and ff_hot (a row of the scratch
  configuration, sleep.iq_ua with `samples = 20`): `signoff sim /tmp/xing3/cross.toml sleep --corner ss_cold,ff_hot -j 6 --out /tmp/xing3/mm_sleep`

| figure (row) | lowest (crossing) | highest (crossing) | limit |
|---|---|---|---|
| sleep current (sleep_iq_corners) | 0.433 uA (ss_5v5_cold) | 0.663 uA (ff_2v0_hot) | < 1 uA |
| sleep minus active (sleep_shift) | -0.348 % (tt_hot_rhi_clo) | -0.092 % (tt_cold_rlo_chi) | +-0.5 % |
| sleep phase margin (sleep_phase_margin) | 77.2 deg (tt_hot_rhi_clo, 0 A) | 90.6 deg | >= 45 deg |
| VOUT through entry and exit (sleep_change_dip, _peak) | 1.786 V (sf_3v3, 100 uA) | 1.814 V (ff_2v0_hot, 10 uA) | 1.72 to 1.98 V |
| wake-up ramp undershoot / recovery | 4.97 mV / 0.011 % | 20.8 mV / 0.229 % | 100 mV / 1 % |
| start-up with SLEEP high, to 1.71 V | 37.3 us (ff_2v0_hot) | 67.2 us (ss_5v5_cold) | 1 ms |
| start-up with SLEEP high, peak | 1.807 V | 1.816 V | 1.90 V |
| start-up with SLEEP high, BOR_N edges | 1 | 1 | exactly 1 |
| load step 10 -> 100 uA in 1 us in sleep (sleep_step_dip) | **1.581 V** (tt_hot_rhi_clo) | 1.688 V (ff_2v0_cold) | >= 1.62 V |
| VOUT at BOR_N's fall, active / sleep (bor_fall) | 1.6545 V (ss_5v5_cold) | 1.6624 V (ff_2v0_hot) | 1.62 to 1.71 V |
| hysteresis (bor_hysteresis) | 45.2 mV (ff_2v0_hot) | 55.2 mV (ss_5v5_cold) | 10 to 60 mV |
| BOR_N with VREF at 1.0 V (bor_vref_low) | 0 rises | 0 rises | 0 |
| fast power-up to 5.5 V (fastup_peak) | 1.830 V | 1.965 V (ff_2v0_hot, 0 A, 2 us) | 1.98 V |
| restart after a dip (restart_time) | 3.1 us | 62.1 us (ss_2v0_hot, to 0 V) | 200 us |

- The load step in sleep misses at the three 125 C crossings (1.581 to 1.590 V) as at ff_hot;
  it is pending (signoff/pending). The sleep bench's own load ramps (0 -> 10 -> 100 uA in
  50 us) pulse BOR_N at the 125 C crossings and at sf and fs (2 to 4 edges), as at tt and
  ff_hot (row sleep_load_flag, pending).
- XF: the line bench at fs, 1 mA, now dips to 1.668 V (1.618 V on the earlier design) and
  peaks at 1.963 V, so the fs crossing no longer misses; at fs and 125 C it peaks at 1.998 V,
  like the pending rows at 125 C with ss devices; in sleep at fs it peaks at 2.195 V.
- MS: the sleep current over 20 samples is 0.371 to 0.429 uA at ss_cold and 0.680 to
  0.768 uA at ff_hot (sigma 17 and 25 nA). The sleep-minus-active shift under mismatch spans
  -0.66 to -0.03 % at ss_cold and -0.59 to -0.34 % at ff_hot: in sleep the drive's residual
  idle meets a 62 nA tail, so a die's offset moves by up to ~0.5 % between the modes. The
  row sleep_shift holds it on the mismatch-free circuit only; the datasheet says so.
- Not run at the crossings: the line and linestep benches in sleep (pending at the three
  corners), the model bench, the noise bench.
