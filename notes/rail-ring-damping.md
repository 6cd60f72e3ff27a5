# The chip's PVDD rang against the bond wires for some 20 ns after each bridge edge (finding O)
- Symptom: pulse bench, typical: the chip's PVDD - PVSS swung +0.55 / -0.47 V about its 3.3 V setting and rang at about 390 MHz with a decay of 0.75 a half period (Q about 5); rail_dev_v 0.55 / 0.44 / 0.62 V at typical / slow / fast.
- Run: `signoff sim signoff/classd.toml pulse -j 2 --out /tmp/me/pulse_before` (schematic, commit 8cb588b), and the same at typical on copies of the project with the decoupling changed (8, 15 and 25 ohm in series with the 30 pF; 15 ohm to a second 30 pF beside it).
- Cause: 30 pF of MOS decoupling a leg plus the switches' junctions (about 83 pF on the chip, from the ring's frequency) against 2 nH of bond wire, damped only by the package's 0.1 ohm; the comment's 3 ohm of channel resistance is not in the model (BSIM4 with rgatemod 0 and no NQS: a MOS capacitor simulates as a plain capacitor). The ~0.9 V beyond the rails at the nodes is a body diode, not the ring: at the edges where the inductor current opposes the transition it clamps the node at 0.93 V above PVDD (1.04 V at -40 C) for 1.5 to 2 ns until the other switch turns on.
- Fix: the 30 pF sits behind a 15 ohm res_generic_po (about 1.5 x sqrt(4 nH / 42 pF) a leg, the damping optimum of a series RC across an LC); 8 ohm left a longer ring, 25 ohm a larger second peak, and a second damped 30 pF beside the plain one did no better for 11,100 um2 more. The dead time (1.0 to 2.8 ns) is left as it is, the diode's share.
- Run after: the same bench with 15 ohm: rail_dev_v 0.39 / 0.29 / 0.49 V, the ring gone within two half periods; overshoot_v 0.93..0.95 / 1.03..1.05 / 0.82..0.84 V and undershoot_v 0.67..0.70 / 0.76..0.81 / 0.57..0.61 V, diode_pc 58.7 / 63.9 / 55.6 pC (unchanged: the diode), dead_ns 1.09 / 1.16 / 1.01 ns (schematic).
