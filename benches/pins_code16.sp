* pins shared by the decks: VREF, TRIM at code 16, SLEEP, BOR_N's load
* VREF and TRIM are present from t = 0, so DC here; the codes and trim decks give TRIM edges
.param vrefv=1.2
.param sleep=0
.param sleep0=0
.param tsleep=100u
.param twake=1
vref vr0 0 {vrefv}
rref vr0 VREF 10k
vt4 t4s 0 {vlogic}
rt4 t4s TRIM4 1k
rt3 TRIM3 0 1k
rt2 TRIM2 0 1k
rt1 TRIM1 0 1k
rt0 TRIM0 0 1k
* SLEEP: low (high from t = 0 where sleep0 = 1), high from tsleep to twake where sleep = 1
* 10 ns edges through 1 kohm
vslp slp0 0 pwl 0 {sleep0 * vlogic} {tsleep} {sleep0 * vlogic} {tsleep + 10n} {sleep * vlogic} {twake} {sleep * vlogic} {twake + 10n} 0
rslp slp0 SLEEP 1k
cbor BOR_N 0 0.5p
