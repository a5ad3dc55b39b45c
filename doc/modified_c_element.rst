Modified C-element, 4T against 6T
=================================

The modified C-element (kapri_mc2_1, with A as In1 and B as In2) drives Y low for In1 = 1, In2 = 0 and high for In1 = 0, In2 = 1, and holds Y for the other two inputs (HQNUT paper, Section 2.1).
The paper builds it from four transistors. We build it from six, and this note gives the stored levels behind that choice.

Circuits
--------

In the 4T form of the paper, the pull-up network is a PMOS gated by In1 in series with an NMOS gated by In2, and the pull-down network is an NMOS gated by In1 in series with a PMOS gated by In2.
A 1 therefore reaches Y through an NMOS and a 0 through a PMOS.
Section 2.1 states when each network conducts but not which device sits at the rail.
We place the In1 device at the rail and the In2 device at Y, which is the order of our 6T stacks.
The other order was simulated too (4T swap below).

======  ============  ======  ====  ===========
Device  Type          W (um)  Gate  Between
======  ============  ======  ====  ===========
MP1     sg13_lv_pmos  1.12    In1   VDD and up
MN1     sg13_lv_nmos  0.74    In2   up and Y
MN2     sg13_lv_nmos  0.74    In1   VSS and dn
MP2     sg13_lv_pmos  1.12    In2   dn and Y
======  ============  ======  ====  ===========

The 6T form inverts In2 and feeds In1 and the inverted In2 (In2b) to an inverting C-element.
The stack widths are those of the 4T form, and the inverter has the widths drawn in kapri_mc2_1.
The keeper of the cell is left out, so the held levels show the bare form.

======  ============  ======  ====  ============
Device  Type          W (um)  Gate  Between
======  ============  ======  ====  ============
MP0     sg13_lv_pmos  0.42    In2   VDD and In2b
MN0     sg13_lv_nmos  0.30    In2   VSS and In2b
MP1     sg13_lv_pmos  1.12    In1   VDD and up
MP2     sg13_lv_pmos  1.12    In2b  up and Y
MN1     sg13_lv_nmos  0.74    In1   VSS and dn
MN2     sg13_lv_nmos  0.74    In2b  dn and Y
======  ============  ======  ====  ============

Every device has L = 0.13 um and its body at its own rail.

Testbench
---------

Y is loaded with the input of a minimum inverter (sg13_lv_nmos 0.74 um, sg13_lv_pmos 1.12 um) whose output is open, as a latch node drives gates.

- Each value is written from the opposite value, settled at the operating point, with 50 ps input edges.
  The driven level is read 5 ns after the edge.
- In2 then returns to the value of In1, so a 1 is held with In1 = In2 = 0 and a 0 with In1 = In2 = 1.
  Either hold state leaves Y floating in both forms.
  We use this one because it turns on the In2 device at Y and connects Y to the stack node left at the other rail, so the held level includes the charge sharing.
  The held level is read 100 ns later.
- Corners are ss at 1.08 V and -40 C, ss at 1.08 V and 125 C, and tt at 1.2 V and 25 C.
- A level counts as degraded when a 1 is below 0.9 VDD or a 0 is above 0.1 VDD.
  This limit is our own.

The testbench also measures constant-current thresholds (100 nA x W/L) of the stack devices and the 4T levels at the operating point, which is a write without a time limit.
It exits non-zero when a simulation fails, a measurement is missing or unreadable, or a 6T level is degraded.

Results
-------

From ``python3 benches/mc2_levels.py``, run on 2026-12-19 with ngspice 45.
Levels are in volts with the fraction of VDD in parentheses, and degraded levels are in bold.

===============  =======  =================  =================  =================  =================
Corner           Form     1 driven           1 held             0 driven           0 held
===============  =======  =================  =================  =================  =================
ss 1.08 V -40 C  4T       **0.557 (0.516)**  **0.416 (0.385)**  **0.533 (0.494)**  **0.678 (0.627)**
ss 1.08 V -40 C  4T swap  **0.229 (0.212)**  **0.230 (0.213)**  **0.909 (0.841)**  **0.909 (0.841)**
ss 1.08 V -40 C  6T       1.080 (1.000)      1.083 (1.003)      0.000 (0.000)      0.076 (0.070)
ss 1.08 V 125 C  4T       **0.713 (0.660)**  **0.424 (0.393)**  **0.364 (0.337)**  **0.666 (0.616)**
ss 1.08 V 125 C  4T swap  **0.683 (0.632)**  **0.588 (0.544)**  **0.405 (0.375)**  **0.535 (0.495)**
ss 1.08 V 125 C  6T       1.080 (1.000)      1.061 (0.983)      0.000 (0.000)      0.106 (0.098)
tt 1.2 V 25 C    4T       **0.808 (0.673)**  **0.490 (0.408)**  **0.397 (0.331)**  **0.716 (0.597)**
tt 1.2 V 25 C    4T swap  **0.788 (0.656)**  **0.668 (0.557)**  **0.416 (0.346)**  **0.564 (0.470)**
tt 1.2 V 25 C    6T       1.200 (1.000)      1.210 (1.008)      0.000 (0.000)      0.075 (0.062)
===============  =======  =================  =================  =================  =================

The 6T held 1 sits above VDD because the rising In2b couples into Y through the gates of the two devices at Y, which outweighs the charge that Y shares with dn through MN2.

Hand check
----------

At ss and -40 C the same run gives Vtn = 0.501 V at zero source bias and 0.566 V at 0.5 V, so the NMOS threshold rises by 0.13 V per volt of source.
The 4T high level is where MN1 runs out of gate drive, VH = VDD - 0.501 - 0.13 VH, which gives VH = 0.58 / 1.13 = 0.51 V against 0.557 V measured.
For MP2 the threshold magnitude is 0.508 V and 0.593 V (0.17 V per volt), and the low level VL = 0.508 + 0.17 (VDD - VL) gives VL = 0.59 V against 0.533 V measured.
The pass device is below the 100 nA x W/L current at 5 ns and still moves slowly, so both measured levels lie some tens of millivolts beyond the hand figure.
Left at the operating point, the 4T form still stops at 0.837 V and 0.261 V (0.775 and 0.242 VDD).
The 6T driven levels are the rails, as a static CMOS stage gives.
The held levels have no hand figure, because charge sharing and leakage are not cheap to estimate.

Conclusion
----------

- The 4T form is degraded at every corner, in both series orders, driven and held.
  At ss and -40 C its driven levels are 0.52 and 0.49 VDD, close to mid-supply, and entering the hold costs another 0.13 VDD.
- With the In2 device at the rail, a write at ss and -40 C does not complete within 5 ns, because the rail device leaves the stack node a threshold from VDD (or VSS) and the device at Y then has almost no gate drive.
  Our conclusion therefore does not depend on the order read from the paper.
- The 6T form stores full levels at every corner.
  Its smallest margin is the held 0 at ss and 125 C, 0.098 VDD against the 0.1 VDD limit, and that level still rises with leakage at 100 ns.
  Longer holds rely on the weak keeper that the standalone C-elements carry.
- We keep the 6T form.

The bench does not cover the ff, sf and fs corners, mismatch, layout parasitics, the other hold state of each value, holds longer than 100 ns, or the keeper.
