* comparator: StrongARM latch with two NMOS input pairs on one tail (a signal pair and a
* reference pair: a dual-difference comparison), two equal inverters and a NOR SR latch that
* holds the decision.
* Q = 1 when (INP-INN) > (REFP-REFN), decided on the rising edge of CLK, held until the next one.
* CLK low resets the latch (integration nodes IP, IQ and latch outputs XP, XQ precharged to AVDD).
*
* Ports: INP INN   signal inputs (OTA2's outputs, common mode about the ladder centre 0.75..1.05 V)
*        REFP REFN reference inputs (two ladder taps, same common mode as the signal)
*        CLK       strobe (1.8 V logic, kit buffer on DVDD = AVDD)
*        Q         decision (1.8 V logic; drives one kit standard-cell input in the top)
*        AVDD AVSS 1.8 V supply and ground
*
* Operating point: no static current but leakage. Per decision the latch charges its internal
* nodes (IP, IQ, XP, XQ, about 25 fF each) from AVDD: about 0.2 pC, 0.7 uA at 4 MHz.
* At evaluation each input device starts with Vgs about 0.9 V against a tail node near ground:
* 160 uA each (tt, 27 C, W/L 8/0.5), gm 1.0 mS, gm/Id 6.5, so the four share about 0.65 mA.
* Side IP carries I(INP)+I(REFN), side IQ carries I(INN)+I(REFP): IP falls faster, so XP falls and
* sets Q, exactly when I(INP)-I(INN) > I(REFP)-I(REFN). With equal common modes on the two pairs
* the balance is INP-INN = REFP-REFN whatever the devices' large-signal law, since each signal
* device then sees the same gate voltage as its reference twin.
*
* Matching (Pelgrom, the kit's mismatch model): nfet_01v8 sigma(Vth) = 3.356 mV*um/sqrt(W*L)
* for one device, AVT = 4.75 mV*um for a pair's difference; pfet_01v8 8.28 mV*um for a pair.
* The four input devices each refer their own Vth error 1:1 to the input, so the input offset
* sigma is 2 * 3.356/sqrt(W*L) mV = 3.4 mV at W*L = 4 um2 near the centre; the latch pairs,
* divided by the input pair's integration gain (taken as 4), were estimated at 1.5 mV rms.
* Measured (quant bench, 20 samples, typical): sigma 4.3 mV (comparator 3) to 8.0 mV (comparator
* 0), 6.2 mV pooled, over the 6 mV target: at the outer thresholds two of the four input devices
* sit near Vt, so the two strong ones refer their Vth errors up to 2x, and the integration gain
* is lower than taken (notes/quant-offset-sigma.md).
*
* Kickback: each input gate takes about 14 fC at the strobe (simulated, tt: the tail node floats
* up to about 0.6 V in reset and falls to ground), the same for signal and reference gates; the
* quantizer gives each gate's node the same capacitance and time constant (see quantizer.spice).
*
* Junction areas: finger width times 0.29 um diffusion, perimeters around each diffusion.

.subckt comparator INP INN REFP REFN CLK Q AVDD AVSS

* tail switch: Ron*W about 0.8 kohm*um at Vgs 1.8 V (tt), so W = 8 um gives about 100 ohm and
* drops about 65 mV at the 0.65 mA of the four input devices, keeping them in saturation;
* minimum L for speed (its mismatch is common to both sides)
XMT tail CLK AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* signal pair: Pelgrom, W*L = 4 um2 gives sigma(Vth) 1.68 mV a device; L = 0.5 um (over
* minimum) for matching and lower kickback per unit area
XM1 IP INP tail AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM2 IQ INN tail AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* reference pair: the same device as the signal pair, so that at equal common modes each
* signal device has a twin at the same bias and the dual difference is exact
XM1R IP REFN tail AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM2R IQ REFP tail AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* latch NMOS (cross-coupled, cascoding IP/IQ): Pelgrom 3.356/sqrt(0.6) = 4.3 mV a device,
* divided by the input integration gain; W = 2 um gives a regeneration gm of about 1 mS
* against about 30 fF on XP/XQ: tau about 30 ps (tt); the 10 ns at 1 mV target at slow is not yet
* simulated on its own (the quant bench decides within its 15.6 ns strobe at every corner)
XM3 XP XQ IP AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 XQ XP IQ AVSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* latch PMOS (cross-coupled): same W*L as the latch NMOS; pfet's 5.856/sqrt(0.6) = 7.6 mV a
* device, referred to the input through the integration gain; L = 0.3 um over minimum for it
XM5 XP XQ AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 XQ XP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switches: precharge XP, XQ, IP, IQ to AVDD in the low half of CLK; Ron*W about 3 kohm*um
* at Vsg 1.8 V, so W = 1 um gives 3 kohm against about 30 fF: 0.1 ns, settled in 2 ns (the
* 32 MHz bench gives 15 ns); resetting IP and IQ too leaves no memory of the last decision
XMRP XP CLK AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRQ XQ CLK AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP2 IP CLK AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRQ2 IQ CLK AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters: XP and XQ each drive one equal inverter, whose input load is the same in
* reset whatever the last decision was (both inputs high, both outputs low), so the latch's state
* leaves no imbalance on XP/XQ (a NAND latch read straight from XP/XQ loads them by its state and
* gave a hysteresis of about 8 mV). Minimum L; W 0.5/1 um for about 2 fF on XP/XQ
XIPN  SP  XP   AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPP  SP  XP   AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIQN  SQ  XQ   AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIQP  SQ  XQ   AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch of two NORs: Q = NOR(SQ, QB), QB = NOR(SP, Q). XP falling (SP high) sets Q, XQ
* falling (SQ high) clears it; both low (reset) holds. NMOS 1 um, series PMOS 2 um (minimum L):
* drives the receiver's 2.4 fF plus about 10 fF of wire in well under 1 ns
XNA1  Q   SQ   AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2  Q   QB   AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA1  nq  SQ   AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA2  Q   QB   nq   AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1  QB  SP   AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2  QB  Q    AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1  nqb SP   AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2  QB  Q    nqb  AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads: latch outputs and integration nodes, equal on both sides (a few um of met1)
Cw_xp XP AVSS 1f
Cw_xq XQ AVSS 1f
Cw_p IP AVSS 1f
Cw_q IQ AVSS 1f
.ends comparator
