* Bench pins shared by the decks: VREF 1.20 V through 10 kohm from t = 0, and TRIM at code 16
* (TRIM4 high, the rest low) through 1 kohm. The TRIM levels are static levels of the
* always-on domain, present from t = 0, so they are DC here (also for the .op benches);
* the codes and trim benches, which change codes, give them 10 ns edges.
vref vr0 0 1.2
rref vr0 VREF 10k
vt4 t4s 0 {vlogic}
rt4 t4s TRIM4 1k
rt3 TRIM3 0 1k
rt2 TRIM2 0 1k
rt1 TRIM1 0 1k
rt0 TRIM0 0 1k
