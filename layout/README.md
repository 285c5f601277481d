# Layout of lna_core

The core is drawn from source by `layout/lna_core.py`, a klayout.db script that places
the kit's SG13_dev PCells (npn13G2, npn13G2V, nmosHV, pmosHV, rppd, rsil, cmim, ptap1,
ntap1) and joins them with straight metal. No GDS is committed. `make layout` writes
build/layout/lna_core.gds and one GDS for each block cell beside it (darlington,
cascode, bias, detector, detector_pair).

![lna_core as drawn, in the kit's layer colours](../doc/lna_core_layout.png)

The picture is generated from the drawn GDS by `make layout-picture` (layout/plot_layout.py).

## Floorplan

The core is 369.9 um wide and 210.3 um tall (77790 um2), as read from the bounding box
of the top cell. Coordinates below are in um from its origin, with the left edge at
x = 0 and the bottom edge at y = -4.0. The bias block fills the left side. Its replica
(helper, reference, xre1r, xroffset, xrhc and the feed resistors) sits at its lower
right, against Q1. Its two columns of eight units start at the same height and pitch
as the pair's, so they line up row for row.
The pair and the cascode stand side by side as three columns (Q1, Q2, Q3), so every RF
port leaves downwards on the bottom edge, facing the off-core coils. Their decoupling
capacitors are stacked above them. The detector pair takes the upper right, with its
four ports on the top edge. Their own supply, vdd_det, runs along the whole top edge
above the bias block and never meets the core's VDD.

| Port | Edge | x (um) | y (um) | Metal | Width (um) | Goes to |
|---|---|---|---|---|---|---|
| feed | bottom | 164.4 to 165.4 | -4.0 | Metal3 | 1.0, along the edge | Lg side of Cb (net a) |
| b1 | bottom | 167.4 to 169.4 | -4.0 | Metal2 | 2.0 | Lg |
| e1 | bottom | 172.3 to 183.35 | -4.0 | Metal3 | 11.05 | Lt |
| b2x | bottom | 187.62 to 191.9 | -4.0 | Metal2 | 4.28 | Lt |
| e2 | bottom | 192.5 to 196.105 | -4.0 | Metal3 | 3.605 | ground plane |
| col | bottom | 216.855 to 220.05 | -4.0 | Metal3 | 3.195 | Ld, Rd, the load capacitor and the buffer |
| det_a | top | 249.2 to 251.0 | 206.3 | Metal3 | 1.8 | tone divider |
| vdet_in | top | 274.7 to 276.5 | 206.3 | Metal3 | 1.8 | pin |
| det_b | top | 316.9 to 318.7 | 206.3 | Metal3 | 1.8 | RFOUT |
| vdet_out | top | 342.4 to 344.2 | 206.3 | Metal3 | 1.8 | pin |
| nbuf | right | 369.9 | 71.5 to 72.0 | Metal4 | 0.5 | buffer sink gate |
| test | left | 0.0 | 80.5 to 81.0 | Metal4 | 0.5 | pin |
| en | left | 0.0 | 81.5 to 82.0 | Metal4 | 0.5 | pin |
| vdd | left and right | 0.0 and 369.9 | 68.4 to 73.4 | Metal2 | 5.0 | supply |
| vss | left and right | 0.0 and 369.9 | 73.9 to 83.9 | Metal1 | 10.0 | ground |
| vdd_det | left and right | 0.0 and 369.9 | 204.8 to 206.3 | Metal2 | 1.5 | detector supply |

The ports b1, e1, e2 and col are the column straps, run on for 5.67 um from the bottom
of the columns to the edge. VDD and VSS are labelled on both edges, on the same rails. Below Q1 the e1 strap widens over the width of both of the
column's straps and ends 0.6 um short of the vc1 strap. b2x comes down from the series
resistor xrb2 at the foot of Q2's column. The feed port is the end of a Metal3 line
along the bottom edge from xrfeed, 2 um left of b1.

The routes beyond the edges are not extracted. design/lna.sp gives each RF port on the
bottom edge its own route (series L and R, shunt C at the core's end) and nbuf a shunt C.

The supply rails cross the whole core under the bias block's routing channel and
through the pair's own rails. VDD is 5 um of Metal2 and VSS 10 um of Metal1, each
rated 10 mA, so either edge alone can feed the whole core. The vdd_det rail is rated
3 mA, against the detectors' 0.119 mA in test mode.

## Sizes

Every size that the input network's tuning may move is read from two tables at the
top of the script, `PAIR` and `REPLICA`. The columns, straps, capacitor places and rail
heights follow from them, so a resize is a change of one entry there and of the same
device in design/*.sp. LVS compares the device sizes of the two. The drawn core holds
these entries.

| Table | Entry | Devices | Drawn as |
|---|---|---|---|
| `PAIR` | q1 | xq1_1 to xq1_8 | 8 units of npn13G2, Nx=6 |
| `PAIR` | q2 | xq2_1 to xq2_8 | 8 units of npn13G2, Nx=5 |
| `PAIR` | q3 | xq3_1 to xq3_8 | 8 units of npn13G2, Nx=5 |
| `PAIR` | cx1 | none | None, so no capacitor is drawn across Q1's base and emitter |
| `PAIR` | cx2 | xcx2 | cmim 15.5 x 15.5 um over Q2's column |
| `PAIR` | cvc1 | xcvc1 | cmim 45 x 45 um above the rails |
| `PAIR` | cdec | xcdec | cmim 45 x 45 um above cvc1 |
| `PAIR` | re1 | xre1 (R_E1) | rppd 2.4 x 3.34 um |
| `PAIR` | rc1 | xrc1 (R_C1) | rppd 2.0 x 2.28 um |
| `PAIR` | rcb | xrcb (R_cb) | rppd 1.0 x 10.35 um |
| `PAIR` | rb2 | xrb2 (R_b2) | rsil 10.0 x 0.5 um |
| `PAIR` | rdec | xrdec (damping) | rsil 4.0 x 2.0 um |
| `REPLICA` | rhc | xrhc | rppd 1.0 x 17.63 um |
| `REPLICA` | roffset | xroffset | rppd 1.84 x 23 um |
| `REPLICA` | rloop | xrloop1 to xrloop3 | rppd 2.0 x 23 um each |
| `REPLICA` | re1r | xre1r | rppd 2.4 x 50.27 um |
| `REPLICA` | helper | xqh1 to xqh8 | 8 units of npn13G2, Nx=3 |
| `REPLICA` | rfeed | xrfeed, xrhb1 to xrhb13 | rppd 0.5 x 20 um |
| `REPLICA` | rhb_last | xrhb14 | rppd 0.5 x 9 um |

Resistor sizes are w x l. The reference column (xqr1 to xqr8, npn13G2 Nx=1) is fixed
in the script.

The npn13G2V units of the PTAT core are drawn with an emitter length of 2.5 um,
because the schematic instance takes the model's default le of 2.5 um and the PCell's
own default is 1 um. LVS compares the two.

## Method

- Matched HBTs of the pair, the replica and the detectors are columns of equal units
  at a 7.11 um pitch, where the pSD rings of neighbours meet. Each column has its
  emitter and collector on Metal3 straps over the units and its bases on a Metal2
  strap to the left.
- A ptap1 strip runs beside every column, with its pSD joined to the rings. The rings
  that the PCell draws carry no contact, so these strips are the substrate ties of the
  collectors and of every MOS nearby.
- The PTAT core is ten rows of npn13G2V units, eight rows of 8 QB units (Nx=4) and two
  rows of 16 QA units (Nx=1). QA takes the third and the eighth row, so both groups
  share one centroid. Collectors, bases and emitters of a row are joined by bars along
  it, which end on Metal3 straps at both ends of the array. Four ptap1 strips lie
  between row pairs.
- MOS devices stand in rows, each with its gates on a contacted poly bar (the PCells
  leave them open), its sources up to a tie strip along the row, and its drains on a
  Metal2 bar across the middle. The eight instances of the PTAT copy (xmpa) and of
  the reference copy (xmpr) each fill a row, and the eight of the diode (xmpb) start
  a third. Two mirrored rows share one ntap1 strip, which ties the well along the
  whole length (LU.a). The follower xmfollow has its own well, tied to feed. The feed
  pull-up xmfeed (48 um, 24 fingers) ends the lower of the middle pair of rows, and
  the tie of the row above runs on over it.
- Every net of the bias block between the NMOS row, the PMOS rows, the replica and
  the PTAT core runs on its own Metal4 track in one routing channel, joined by Metal3
  drops. The script refuses a routing wire that comes within 0.3 um (0.25 um on
  Metal1) of another net's routing wire on the same metal, so a wrong drop shows when
  the core is drawn, not only in LVS.
- cx2 lies over Q2's column, the compensation capacitor over the feed follower and the
  left part of the NMOS row, and the ramp capacitor over the right end of the PTAT
  array. The bottom plate of a MIM drops from its Metal5 plate
  through vias to its strap, and the top plate leaves on a TopMetal1 tab to a pad
  beside the Metal5 plate.
- Q2's emitter (e2), c2 and the cascode's collector (col) run on Metal3 and Metal4
  together (3.6, 3.2 and 3.2 um wide), with cuts at every unit. c2 joins Q2 to Q3
  below the columns, between e2 and col.
- The base straps b1 and b2 (and the b2x stub) are 2 um wide on Metal2, Metal3 and
  Metal4, joined at both ends. The units reach them on Metal2.
- Q1's collector decoupling (xcvc1) and the cascode base decoupling (xcdec) share one
  Metal5 bottom plate, which is e2. It comes down onto the top of Q2's column on a
  riser of Metal3 and Metal5 over the rails, about 20 um long. The joint to the plate
  lies under the plate itself, because the core's Metal4 tracks (icb, nbuf, ndet)
  cross the riser just below it.
- R_E1 and R_C1 join their straps through two rows of cuts at each head, one over the
  head's contacts and one on a Metal1 tab beyond it. R_E1 reaches VSS on Metal1 under
  the VDD rail and on Metal3 over it.
- xroffset stands in the row of the loop resistors (xrloop1 to xrloop3), in their bar
  length of 23 um, with a shorted dummy bar at each end of the row. It reaches the
  reference emitters on its own Metal4 track of the channel. A change of the loop bars'
  length must be made in xroffset too, and the script stops if the two differ.
- The detectors are one cell placed twice side by side in one orientation. Each holds a
  shorted dummy npn13G2 at both ends of its follower column and a shorted dummy bar on
  both sides of its divider, which LVS drops. The foot switch xmfoot lies upside down
  under the divider, with its source bar on the VSS rail.
- A block drawn for the core keeps its labels to itself (`labelled=False`). The core's
  top cell lifts the ones it needs under the flattened names, for example
  `xbias_reference_base` and `xdet_in_e`, so every inner net that a bench probes is
  labelled and no two nets share a label.

## Current ratings

The script checks every strap and cut array of the DC branches where it draws them.
Each must carry 1.5 times its worst DC current at the kit's ratings (11-year averages
at 105 C): 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5 and 0.4 mA a cut. A strap
on several metals counts each of them. A failed check stops the drawing with an
error, and `make layout` prints the count and the least margin.

The branch currents come from the idle bench at ff_hot on the schematic
(`signoff sim signoff/lna.toml idle --corner ff_hot --samples 0 --schematic -j 1`),
run again from its deck with zero-volt sources in series with each branch.

| Branch | Current at ff_hot (mA) |
|---|---|
| Q1's emitter, through R_E1 | 2.068 |
| Q1's collector, through R_C1 | 2.071 |
| into b1 | 0.001 |
| into b2x | 0.004 |
| out of e2 | 5.575 |
| into col | 5.567 |
| through R_cb (icb) | 0.261 |
| into the core's VDD | 2.732 |
| out of the core's VSS | 2.724 |
| into vdd_det, test mode | 0.119 |

The detectors draw only in test mode. Their figure comes from the core's schematic
alone at ff_hot with EN and TEST high (a deck in the manner of benches/core_dc.sp, run
by hand with vdd_det on its own source). The same deck gave 0.100 mA at ff_cold and
nothing with TEST low.

The straps of e2, c2 and col are held to the larger of their ff_hot current and the
upper end of the pair_current row (7.0 mA), which the script reads from
signoff/lna_core.toml. So the row's window can never pass a current that its straps
are not rated for. At 7.0 mA these straps carry 1.83 to 2.06 times it.

| Item | Current (mA) | Rated (mA) | Margin |
|---|---|---|---|
| e2 strap, Metal3 and Metal4 | 7.0 | 14.42 | 2.06 |
| c2 and col straps, Metal3 and Metal4 | 7.0 | 12.78 | 1.83 |
| c2 join below the columns | 7.0 | 12.80 | 1.83 |
| cuts of each Q2 and Q3 unit | 0.875 | 2.80 | 3.20 |
| R_E1 heads, 10 cuts each | 2.068 | 4.00 | 1.93 |
| R_C1 heads, 8 cuts each | 2.071 | 3.20 | 1.55 |
| R_C1 head's Metal1 edge, half of the current | 1.036 | 1.96 | 1.89 |
| VDD and VSS rails | 2.73 | 10.0 | 3.66 |
| VSS cuts onto the bias channel's track | 0.656 | 1.60 | 2.44 |
| icb cuts at its track | 0.261 | 0.40 | 1.53 |

The table lists the least margins of the 39 checks. The bias block's share of each
supply is what the pair and the cascode leave of the core's current.

## Straps to the ports

Magic extracts neither the inductance nor the resistance of the straps. The script
writes both for the straps of b1, e1, b2x, e2 and col to design/straps.sp
(`python3 layout/lna_core.py build/layout --straps design/straps.sp`), from the
length of each strap between the port edge and its farthest unit. The inductance is
0.2 l (ln(2 l / (w + t)) + 0.5) nH for l in mm, where t is the summed thickness of the
strap's metals, and the resistance uses the sheet resistance of each metal in
parallel. Both come from the kit's technology LEF. tests/test_straps.py draws the
straps again and checks the file against them within 3 %.

| Port | Metals | Width (um) | Length (um) | L (pH) | R (ohm) |
|---|---|---|---|---|---|
| b1 | Metal2, Metal3, Metal4 | 2.0 | 59.55 | 48.5 | 1.022 |
| e1 | Metal3 | 4.585 | 62.55 | 46.4 | 1.405 |
| b2x | Metal2, Metal3, Metal4 | 2.0 | 59.55 | 48.5 | 1.022 |
| e2 | Metal3, Metal4 | 3.605 | 62.55 | 47.8 | 0.894 |
| col | Metal3, Metal4 | 3.195 | 62.55 | 49.0 | 1.008 |

b2x is taken as the b2 strap from the port edge to Q2's top unit, since the series
resistor xrb2 and its stub lie on the same path. The figures are upper bounds, because
each strap feeds its units along its length.

## Checks

| Check | Command | Deck |
|---|---|---|
| DRC | `signoff run signoff/lna_core.toml` | the kit's main and maximal KLayout decks |
| LVS and extraction | the same run | Magic and netgen, through signoff |
| LU.b and wide-metal spacing | `make kit-rules`, or `python3 layout/kit_rules.py GDS TOP` | the project's own script |

The project's script is stricter than the kit's deck in three places, all shown by its
tests. It flags the part of an N+ area that lies beyond 20 um of a tie, where the deck
flags only an area that no tie's halo touches. It counts only a contacted tie, so an
npn13G2 with no ptap1 near its collector fails, where the deck accepts its uncontacted
ring. It measures the space between two wide lines, which the deck's shielded check
misses. The kit's main and maximal decks report no LU.b or M1.e error on the drawings
of those three tests.

The run of `signoff run signoff/lna_core.toml` on 2026-12-24, on the core with xmfeed
at 48 um, xmfollow at 128 um and the detectors on vdd_det, ended in SIGNOFF PASS, and
`make kit-rules` found no violation of LU.b or of any wide-metal rule.

| Check | Result |
|---|---|
| DRC, main and maximal decks | no violation |
| LVS | 252 devices and 16 ports match |
| Extraction | 2577 fF of wiring capacitance, no wire resistance |
| Fault layout_missing_via | caught by LVS |
| pair_current | met at tt, ss_cold and ff_hot |

The row of signoff/lna_core.toml is Q2's collector current from benches/core_dc.sp,
with every coil shorted. The extracted core gave the figures below in that run. The
schematic figures come from `signoff sim signoff/lna_core.toml core_dc --corner
tt,ss_cold,ff_hot --schematic --samples 0` and lie within 0.02 % of them.

| Corner | Extracted (mA) | Schematic (mA) |
|---|---|---|
| tt | 4.108 | 4.107 |
| ss_cold | 2.774 | 2.773 |
| ff_hot | 5.750 | 5.748 |

The schematic figures are those of the earlier drawing's run and were not repeated.

## Extracted capacitance of the RF nets

The table sums the wiring capacitors on each net in the Magic extraction (capacitance
only) that the same run of `signoff run signoff/lna_core.toml` wrote to
build/signoff/lna_core/netlists/lna_core.spice. The devices' own capacitances are in
their models and are not counted. The largest part of e1 is its coupling to Q1's
collector (xpair_vc1), and of c2 its coupling to e2 and to col. Each of these pairs of
nets runs as two straps side by side over one column of units.

| Net | Total (fF) | To VSS (fF) | Largest coupling (fF) |
|---|---|---|---|
| b1 | 30.2 | 18.6 | 9.2 to e1 |
| e1 | 51.9 | 9.5 | 32.8 to xpair_vc1 |
| b2x | 4.2 | 2.3 | 1.0 to xpair_b2 |
| xpair_b2 (Q2's base) | 38.4 | 19.6 | 14.4 to e2 |
| e2 | 116.8 | 52.1 | 34.1 to c2 |
| c2 | 93.6 | 21.0 | 34.1 to e2, 28.6 to col |
| col | 42.0 | 11.6 | 28.6 to c2 |

e2 gained most, about 40 fF to VSS, from its riser and joint under the decoupling
capacitors' plate.
