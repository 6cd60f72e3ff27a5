# half bridge layout: NMOS output path over 10% of Ron
- Symptom: the NMOS switch's output path (m4 PVSS plate, m5 OUT plate, their margins, OUT islands' via3 and via4, each strip's mcon, via1, m2 and via2) came to 76.6 mOhm with PVSS taken at the cell's left edge, over the 64 mOhm (10% of Ron 0.64 ohm) asked; the PMOS's came to 28.8 mOhm.
- Run: sheet resistance and squares (kit tech LEF values) for the drawn 10 x 68 finger NMOS array, 58.8 x 55.5 um, 15.8 um in from each edge of the 90.4 um wide cell; figures in layout/half_bridge.tcl's comments.
- Cause: the NMOS array is about as wide as tall, so each plate carries the whole current across it (Rs x w/h / 3); the m4 plate keeps 63% of its conductance beside the OUT islands' holes, and 15.8 um of plate lies between array and edge.
- Fix: PVSS (and PVDD) pinned at both edges, taken as strapped from both sides; the m4 plate's share then drops fourfold.
- Run after: same hand figures: NMOS 50.8 mOhm, PMOS 17.6 mOhm (both under 64).
