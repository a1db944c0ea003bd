Front-end layout
================

The front end is drawn as one tile by ``bobfront/cells/spad_frontend.py`` from
the library's primitives, with every size taken from the same table that fills
the netlist template. VDD runs along the top edge, over the top side of the
n-well ring, and VSS along the bottom edge, over the bottom side of the p+
ring. The five global lines (VREF, VBP, VQ, BLANK and CLK) run straight up the
tile on metal 3 and carry a pin at both ends, so that tiles abut into a column
with every second tile mirrored. ANODE has its pin on metal 2 at the left edge,
which faces the SPAD, and START has its pin at the right edge.

Floorplan
---------

The analog part fills the left of the tile. From the bottom up:

* The load mirror (MN1, MN2) is one diffusion in the pattern DABBAD, with
  dummies at both ends whose gates are tied to VSS. Its sources drop straight
  onto the VSS rail.
* The ballast MQ sits under the ANODE line, which runs from the blanking switch
  MB at the top down to MQ's drain and passes the pair's ANODE gate strap.
* The input pair (MP1, MP2) is one diffusion in the pattern DABBAD inside its
  own n-well, whose ring is tied to TAIL. The dummies' gates are tied to TAIL,
  so they are off.
* The n-well ring tied to VDD holds MB, the tail MT and its switch MTE. The
  pair's well keeps the 1.27 µm well spacing to it, and the top side of the p+
  ring runs between the two.

Four vertical straps on metal 1 run in a channel east of the pair well and
carry TAIL, N1, OUT and BLANK_B between the bands. MQE and the clamp MC stand
east of the channel, MC's source directly under MQE's so that both reach the
VSS rail through one column. The hysteresis device MH stands right of MQ in
the ballast row. Its gate is tied to its N1 strip, N1 reaches the channel on
metal 2 just above the row, and its D1 strip takes a metal 2 wire along the
ballast row to the chain.

The channel's place follows from the rows beside it. The program first puts
the channel just east of the pair's well, then moves it east until the load
mirror clears the p+ ring on the west, MH clears the channel's TAIL strap, and
MT clears both the channel and MTE. A longer load or a wider tail therefore
widens the tile instead of drawing an error.

The logic fills the right of the tile in two tiers. Each gate is a p row over
an n row at the same x, with their gate straps facing each other, and its
output on a vertical strap that the next gate's input strap meets. Tier A
holds the blank inverter, the edge inverter, the pulser NAND and the latch. Its
p side is in the VDD well and its n side hangs under the p+ ring's top side,
with its VSS on a metal 2 track that lands on the p+ ring's east side. Tier B
holds the skewed gate and the delay chain (inverter, NAND, inverter). Its
n side is on the bottom rail and its p side in a well of its own, tapped under
a metal 2 VDD track that drops from the top rail at the east edge. The two
supply tracks are drawn before the links between the tiers, so that a link
never lands on them.

OUT has one reader, the skewed gate at the left end of tier B, and reaches it
along the clamp's track. OUT_B and DLY_B rise from tier B to tier A, and EDGE
comes back down from the edge inverter to the chain's first inverter, each on
a metal 2 track in the band between the tiers. The chain's first gate stands
a further 470 nm east, so that its input strap misses the edge inverter's at
the same x. The band is raised in 100 nm steps until the three links fit. The
pulser takes DLY_B on its first strap, which comes up from below between the
edge inverter and the pulser, and EDGE on its second, which lands on the edge
inverter's output strap. CLK runs on metal 3 to the latch and on a metal 2
track along tier B to the chain's NAND gate.

Rows
----

Every transistor row is drawn by ``mos_row``. The diffusion runs horizontally,
the gates stand vertically, and each source or drain strip has a full column of
contacts and a local-interconnect column. The gate straps run on local
interconnect on one side of the row, one level for each gate net, and leave at
one end, where a via lands on metal 1. The source and drain columns rise on
metal 1 to horizontal metal 2 tracks on the other side, or reach a rail. A dummy
is tied to the strip beside it above the row. A row is flipped in y when its
straps must face up.

Wiring budget
-------------

The comparator study takes every speed figure with the wiring of the fast
nodes, so each of them has a budget, and ``make build`` extracts the tile with
``signoff extract`` and compares the wiring with it. The report goes to
``build/sky130/wiring.md``, and the build fails when a node is over its budget
or missing from the extraction. Every capacitor counts in full on both of its
nets, coupling included.

.. list-table:: Wiring of the fast nodes, SKY130
   :header-rows: 1

   * - Node
     - Budget (fF)
     - First tile, 7f86185 (fF)
     - This tile (fF)
   * - OUT
     - 8.0
     - 7.37
     - 7.77
   * - N1
     - 9.5
     - 8.60
     - 9.40
   * - TAIL
     - 13.5
     - 13.85
     - 12.92
   * - OUT_B
     - 3.8
     - 4.19
     - 3.51
   * - SET_B
     - 3.5
     - 3.21
     - 3.22

The budgets hold this floorplan where it is, and they are what the sizing
code takes for the wiring term. They are not small enough for the delay row.
OUT runs from the pair down the channel to the mirror and across to the
skewed gate, N1 from the pair and from MH to the mirror, and TAIL carries the
pair's ring. The comparator study shows that even 3 fF on OUT and N1 and 5 fF
on TAIL leave the delay near 1.6 ns at tt, and it names the block that the
next floorplan draws.

Area
----

The run of ``signoff run signoff/frontend_sky130.toml`` on commit c9c2a9f
gave spad_frontend.area_um2 = 391.07, against the limit of 400. The
three-gate chain is one gate shorter than the first tile's, which pays for the
longer load and the wider skewed gate.
