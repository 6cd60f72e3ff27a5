# make compare on the final circuit: one code share 0.11 apart at +0.5 V
- Symptom: `make compare` on the final circuit (the resonator, C1 27 pF, C2 23 pF; typical, 22 us transistor runs with the extracted bridge) printed one mismatch: at +0.5 V code 6 takes 0.712 of the samples on the transistors and 0.603 on the model (limit 0.10). The model also shows codes 4 (0.014) and 7 (0.178 against 0.110).
- The rest agrees: idle code 4 in every sample on both; X1 peak 0.236 / 0.279 V at idle and 0.429 / 0.447 V at +0.5 V, X2 0.107 / 0.117 V and 0.426 / 0.405 V (model / transistors); the mean code at +0.5 V 5.945 against 5.932; the dc_gain and model_dc_gain rows of run 7 (agreement within 0.16 % at typical).
- Cause: not found in this stop. The model's code sequence at +0.5 V spreads one code wider than the transistors' over the same 73 samples; before the resonator the shares agreed within 0.04 (notes/compare-peaks-at-strobes.md). Candidates not yet checked: the T's and the summing nodes' parasitics against the model's ideal conductance, the comparators' decision time at small overdrive, the record's length (73 samples of a limit cycle).
- Fix: none yet. The mismatch is recorded here, in the README and in the datasheet, and stays open for the next step.
