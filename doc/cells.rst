Template and first cells
========================

The cells are double height. A cell spans two rows of sg13g2_stdcell, the
lower one upright and the upper one flipped, so it has VSS on both outer rails
and VDD in the middle. Each cell carries its own taps, so no tap cell is needed,
and it abuts kit cells on either side.

Template
--------

The numbers below are drawn by the PCells of kapri/pcells. The rails, taps and
NWell are read from the kit's sg13g2_inv_1 in the unit tests, and must stay
equal to the kit's.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - site
     - kapri_double, CLASS CORE, SYMMETRY X Y, 0.48 by 7.56 um
   * - rails
     - Metal1, 0.44 um, VSS centred on y = 0 and 7.56, VDD on y = 3.78
   * - taps
     - Activ 0.30 um high under each rail, full width, a contact every site
       (x = 0.16 + 0.48 k); pSD 0.36 um high over the VSS taps; the VDD tap is
       opened where a poly bridge crosses it
   * - NWell
     - y = 1.75 to 5.81 um, 0.24 um past each side
   * - pSD over the PMOS
     - y = 1.76 to 3.60 and 3.96 to 5.80 um, 0.07 um past each side
   * - device windows (lower half)
     - NMOS Activ within y = 0.36 to 1.44 um, PMOS within 2.06 to 3.30 um
       (pSD.i leaves 0.30 um to the pSD edge at 3.60)
   * - devices
     - sg13_lv_nmos and sg13_lv_pmos, L = 0.13 um, W of at least 0.30 um

The upper half is the mirror of the lower half about y = 3.78 um. The
generators draw each half in the same local frame and the builder flips the
upper one, so every rule worked out for the lower half holds in both.

PCells
------

The KLayout library KAPRI holds the PCells below. The generators place them and
add the wiring, then flatten the cell, so the GDS of a cell has one cell and no
library references.

.. list-table::
   :header-rows: 1

   * - PCell
     - parameters
     - draws
   * - rails_taps
     - sites, vdd_gaps
     - the three Metal1 rails, the tap Activ with its openings, the tap
       contacts, pSD over the VSS taps
   * - wells
     - sites
     - NWell, pSD over both PMOS regions, prBoundary
   * - mos_stack
     - pattern, w
     - a chain of devices on one Activ strip, gates with 0.18 um end caps,
       contact columns and their Metal1 strips
   * - gate_contact
     - horizontal
     - a 0.30 um poly landing, one contact, Metal1 with end caps on one axis
   * - via1
     - m1_vertical, m2_vertical
     - Via1 with Metal1 and Metal2 enclosures and end caps along each wire

A stack pattern lists the diffusions and gates from left to right: ``c`` is a
contacted diffusion, ``u`` an uncontacted one between two series gates, ``g`` a
gate, and ``sN`` adds N nm of diffusion at that place. For example the main
stack of the C-elements is ``c g u g s260 c``. The extra 0.26 um moves the
output contact away from the second gate, which makes room for that gate's
contact and keeps the output column 0.19 um clear of the input pin.

Wiring and pins
---------------

The inner wiring is Metal1, poly and short vertical Metal2 jumpers inside one
half. A net that must cross the VDD rail goes on a poly bridge: a 0.13 um poly
line from a gate contact in one half to a gate contact in the other, right or
left of the device Activ, through an opening in the VDD tap that keeps 0.07 um
(Gat.d) on each side. Every tap piece left beside an opening must meet the
Activ area rule (Act.d, 0.122 um2), which is why the opening is placed with
at least 0.41 um of tap on either side.

No Metal2 or Via1 comes within 0.385 um of a rail centre (the pad's half height
and M2.e, because the pad runs for 1.84 um). The platform's power
grid joins the rails to the TopMetal1 straps with a via stack at every
crossing, whose Metal2 pad (1.84 by 0.29 um) lands on the rail wherever a strap
happens to cross the cell. ``make railclear`` checks the rule on every cell.
Every Metal2 shape is an OBS in the LEF.

Every signal pin is a horizontal Metal1 bar of at least 0.71 um and 0.26 um
high. The router lays Metal2 tracks at 0.42 um, so a cell on the 0.48 um site
grid meets them at one of seven offsets. A bar of this length holds a Via1
landing under a track at each offset, as long as no jumper is within reach of
the landing. Every internal net carries a text label: Metal1 nets on Metal1
text (8/25), series nodes on the Activ of their diffusion.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - size (um)
     - area (um2)
     - lower half
     - upper half
   * - kapri_c2_1
     - 10
     - 2.88 x 7.56
     - 21.77
     - main stacks, pins A, B and Y
     - keeper
   * - kapri_mc2_1
     - 12
     - 3.84 x 7.56
     - 29.03
     - main stacks, pins A and Y
     - keeper, inverter on B, pin B
   * - kapri_isinv_1
     - 2
     - 2.40 x 7.56
     - 18.14
     - both devices, pins A, B and Y
     - rails only
   * - kapri_hqlat_1
     - 158
     - 32.16 x 7.56
     - 243.13
     - SF1, C1, C3, SF3, input inverter, pins D and CLK
     - SF2, C2, C4, C5, C6, qn, output inverter, pin Q

The C-elements have series NMOS of 0.74 um and series PMOS of 1.12 um, the sizes
of sg13g2_nand2_1 and sg13g2_nor2_1. The keeper is a sense inverter on Y (NMOS
0.30 um, PMOS 0.42 um) that drives yk, and a two-high inverter of the same
widths from yk back onto Y. The keeper bench shows on the extracted netlists
that the main stacks win against the keeper at every process corner, supply and
temperature it runs. The rise is the weak side: at tt the keeper's NMOS pair
carries about 56% of the main PMOS pair's current at VDD/2, and the slowest rise
of kapri_c2_1 is 208 ps (fs, 1.08 V, -40 C, 5 fF).

In kapri_mc2_1 the inverter on B has the keeper's widths and sits in the upper
half. Its output bn goes down to the second main gate on a poly bridge between
the inverter and the keeper. Y of both C-elements reaches the keeper on a bridge
right of the stacks, and the Y pin sits in the lower half beside the main
drains, so the output current never passes the poly.

kapri_isinv_1 uses the kit's inverter widths (NMOS 0.74 um, PMOS 1.12 um) and has
no keeper. It drives Y only while A equals B.

For scale, sg13g2_nand2_1 is 7.26 um2 and sg13g2_dfrbpq_1 is 48.99 um2. The
C-elements need two kit rows, so a cell is at least 3.63 um2 a site. The upper
half of kapri_isinv_1 is left empty, because its pins fit in the lower half and
a four-site form with Y on a bridge would leave a tap piece under Act.d.

kapri_hqlat_1 is described in the HQNUT latch note. Besides the wiring above
it runs horizontal Metal2 on six tracks in each half, and keeps CLK off the
tracks of its storage nodes.

Areas are from `signoff run signoff/kapri.toml` (figures CELL.area_um2) on
2026-12-19, and for kapri_hqlat_1 at commit 3741c42 on 2026-12-20.
