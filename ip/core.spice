* core: the error amplifier and the pass stage, the unit that is drawn.
* ota  VIN VSS NBIAS INP INN OUT BST   (ip/ota/ota.sch)
* pass VIN VSS GATE VOUT BST           (ip/pass/pass.sch)
* GATE: the pass gate, driven by the ota's output and held by the pass block's Miller network.
* BST: the start-up clamp's diode node; the ota's leaker returns it to VIN once the bias runs.
.subckt core VIN VSS NBIAS VREF FB VOUT
xota  VIN VSS NBIAS VREF FB GATE BST ota
xpass VIN VSS GATE VOUT BST pass
.ends core
