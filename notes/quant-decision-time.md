# quant: no run measured the comparators' decision time at the slow corner
- Symptom: the logic's timing constraint on d takes the comparator's decision time at 1 mV overdrive at slow (target < 10 ns, design-review finding S), and no bench measured it: the quant bench strobes at 32 MHz and only reads each decision before the next strobe.
- Run: `signoff sim signoff/classd.toml decide --corner slow --out build/dec_new_slow` (benches/decide.sp, a [[bench]] that no row uses); the first cut of the deck, with the 1 mV steps from a PWL source, stopped at slow with "timestep too small" at 145 ns, a PWL corner (a 20 ps step landed 2.5e-23 s short of it).
- Cause: not a circuit failure; the figure had no bench. The stop was the PWL corner meeting the largest step's grid.
- Fix: benches/decide.sp: the quantizer in place as in the channel (the channel's 4 MHz strobe, one slot high, through a kit clkbuf_4 and 40 fF; each D into a kit buf_1 with 5 fF on its output and 10 fF of wire on D; inputs through 1 kohm); for comparators 0, 3, 4 and 7 a bisection (14 two-strobe runs, trtol 1) finds the trip within 2.4 uV, then a 2 MHz sine of 1 mV peak, which has no corners, puts trip -1, +1, -1, +1 mV at four strobes; the figure is CLKC at 50% to the receiver's output at 50% for the rise (strobe 2) and the fall (strobe 3). A run that stops short is tried again with another largest step, then the bench exits 1. The bus's 10 ns lag leaves 0.94 to 1.00 mV at the pins at the strobes (printed).
- Run after: slow (ss, 1.62 V, -40 C, PVDD 3.0 V), schematic, the resized comparator (notes/quant-offset-sigma.md): rise / fall 1.74 / 1.45 ns (comparator 0, outer), 1.91 / 1.67 ns (3, inner), 1.90 / 1.69 ns (4), 1.72 / 1.51 ns (7): worst 1.91 ns, inner, Q rising. The comparator before the resize, the same deck as plain ngspice with signoff's slow header: 1.44 / 1.18, 1.55 / 1.31, 1.54 / 1.33, 1.43 / 1.25 ns; a latch NMOS of 4/0.5 in place of 4/0.3 gave 3.34 / 1.96 ns at comparator 0. Typical (`--corner typical --out build/dec_new_typ`): 1.01 / 0.72, 1.02 / 0.78, 1.02 / 0.78, 1.01 / 0.72 ns.
