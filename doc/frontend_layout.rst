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
the ballast row. Its two fingers share the N1 strip between them, their gates
are tied to it, and N1 reaches the channel on metal 2 just above the row. Its
D2 strips take a metal 2 wire along the ballast row to the delay chain.

The logic fills the right of the tile in two tiers. Each gate is a p row over
an n row at the same x, with their gate straps facing each other, and its
output on a vertical strap that the next gate's input strap meets. Tier A
holds the blank inverter, the edge inverter, the pulser NAND and the latch. Its
p side is in the VDD well and its n side hangs under the p+ ring's top side,
with its VSS on a metal 2 track that lands on the p+ ring's east side. Tier B
holds the skewed gate and the delay chain (NAND, inverter, NAND, inverter). Its
n side is on the bottom rail and its p side in a well of its own, tapped under
a metal 2 VDD track that drops from the top rail at the east edge. The two
supply tracks are drawn before the links between the tiers, so that a link
never lands on them.

OUT has one reader, the skewed gate at the left end of tier B, and reaches it
along the clamp's track. OUT_B and DLY_B rise from tier B to tier A on one
metal 2 track between the tiers. The pulser takes DLY_B on its first strap,
which comes up from below between the edge inverter and the pulser, and EDGE
on its second, which lands on the edge inverter's output strap. CLK runs on
metal 3 to the latch and on a metal 2 track along tier B to the two NAND gates
of the chain.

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

Area
----

The run of ``signoff run signoff/frontend_sky130.toml`` on the tile with the
skewed gate, the gated delay chain and MH gave spad_frontend.area_um2 = 398.92,
against the limit of 400, where the first cut without them gave 350.64. The
logic tiers set the width, so the sizing study must find area before it adds
devices. The sizes are replaced by the sizing study, and the tile is drawn
again from the new table.
