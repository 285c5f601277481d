# Layout of lna_core

The core is drawn from source by `layout/lna_core.py`, a klayout.db script that places
the kit's SG13_dev PCells (npn13G2, npn13G2V, nmosHV, pmosHV, rppd, rsil, cmim, ptap1,
ntap1) and joins them with straight metal. No GDS is committed. `make layout` writes
build/layout/lna_core.gds and one GDS for each block cell beside it (darlington,
cascode, bias, detector, detector_pair).

![lna_core as drawn, in the kit's layer colours](../doc/lna_core_layout.png)

The picture is generated from the drawn GDS by `make layout-picture` (layout/plot_layout.py).

## Floorplan

The core is 369.9 um wide and 206.8 um tall (76495 um2), as read from the bounding box
of the top cell. Coordinates below are in um from its origin, with the left edge at
x = 0 and the bottom edge at y = -4.0. The bias block fills the left side. Its replica
(helper, reference, xre1r, xroffset, xrhc and the feed resistors) sits at its lower
right, against Q1. Its two columns of eight units start at the same height and pitch
as the pair's, so they line up row for row.
The pair and the cascode stand side by side as three columns (Q1, Q2, Q3), so every RF
port leaves downwards on the bottom edge, facing the off-core coils. Their decoupling
capacitors are stacked above them. The detector pair takes the upper right, with its
four ports on the top edge.

| Port | Edge | x (um) | y (um) | Metal | Width (um) | Goes to |
|---|---|---|---|---|---|---|
| feed | bottom | 164.4 to 165.4 | -4.0 | Metal3 | 1.0, along the edge | Lg side of Cb (net a) |
| b1 | bottom | 167.4 to 169.4 | -4.0 | Metal2 | 2.0 | Lg |
| e1 | bottom | 172.3 to 183.35 | -4.0 | Metal3 | 11.05 | Lt |
| b2x | bottom | 187.62 to 191.9 | -4.0 | Metal2 | 4.28 | Lt |
| e2 | bottom | 192.5 to 196.105 | -4.0 | Metal3 | 3.605 | ground plane |
| col | bottom | 216.855 to 220.05 | -4.0 | Metal3 | 3.195 | Ld, Rd, the load capacitor and the buffer |
| det_a | top | 249.2 to 251.0 | 202.8 | Metal3 | 1.8 | tone divider |
| vdet_in | top | 274.7 to 276.5 | 202.8 | Metal3 | 1.8 | pin |
| det_b | top | 316.9 to 318.7 | 202.8 | Metal3 | 1.8 | RFOUT |
| vdet_out | top | 342.4 to 344.2 | 202.8 | Metal3 | 1.8 | pin |
| nbuf | right | 369.9 | 71.5 to 72.0 | Metal4 | 0.5 | buffer sink gate |
| test | left | 0.0 | 79.5 to 80.0 | Metal4 | 0.5 | pin |
| en | left | 0.0 | 80.5 to 81.0 | Metal4 | 0.5 | pin |
| vdd | left and right | 0.0 and 369.9 | 68.4 to 73.4 | Metal2 | 5.0 | supply |
| vss | left and right | 0.0 and 369.9 | 73.9 to 83.9 | Metal1 | 10.0 | ground |

The ports b1, e1, e2 and col are the column straps, run on for 5.67 um from the bottom
of the columns to the edge. Below Q1 the e1 strap widens over the width of both of the
column's straps and ends 0.6 um short of the vc1 strap. b2x comes down from the series
resistor xrb2 at the foot of Q2's column. The feed port is the end of a Metal3 line
along the bottom edge from xrfeed, 2 um left of b1.

The routes beyond the edges are not extracted. design/lna.sp gives each RF port on the
bottom edge its own route (series L and R, shunt C at the core's end) and nbuf a shunt C.

The supply rails cross the whole core under the bias block's routing channel and
through the pair's own rails. VDD is 5 um of Metal2 and VSS 10 um of Metal1, each
rated about 10 mA by the kit's technology LEF (2 and 1 mA/um).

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
| `REPLICA` | roffset | xroffset | rppd 2.0 x 25.01 um |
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
  whole length (LU.a). The follower xmfollow has its own well, tied to feed.
- Every net of the bias block between the NMOS row, the PMOS rows, the replica and
  the PTAT core runs on its own Metal4 track in one routing channel, joined by Metal3
  drops. The script refuses a routing wire that comes within 0.3 um (0.25 um on
  Metal1) of another net's routing wire on the same metal, so a wrong drop shows when
  the core is drawn, not only in LVS.
- cx2 lies over Q2's column, the compensation capacitor over the feed follower and the
  left part of the NMOS row, and the ramp capacitor over the right end of the PTAT
  array. The bottom plate of a MIM drops from its Metal5 plate
  through vias to its strap, and the top plate leaves on a TopMetal1 tab to a pad
  beside the Metal5 plate. The two decoupling capacitors above the pair share one VSS
  plate.
- Q2's emitter (e2), c2 and the cascode's collector (col) carry up to 6 mA. Their
  straps are 3.6, 3.2 and 3.2 um of Metal3, rated 2 mA/um, and each unit reaches them
  through at least 7 Via2 cuts of 0.4 mA each. c2 joins Q2 to Q3 below the columns,
  between e2 and col.
- The detectors are one cell placed twice side by side in one orientation. Each holds a
  shorted dummy npn13G2 at both ends of its follower column and a shorted dummy bar on
  both sides of its divider, which LVS drops. The foot switch xmfoot lies upside down
  under the divider, with its source bar on the VSS rail.
- A block drawn for the core keeps its labels to itself (`labelled=False`). The core's
  top cell lifts the ones it needs under the flattened names, for example
  `xbias_reference_base` and `xdet_in_e`, so every inner net that a bench probes is
  labelled and no two nets share a label.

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

The run of `signoff run signoff/lna_core.toml` on 2026-12-24 ended in SIGNOFF PASS on
the core as drawn here, and `make kit-rules` found no violation of LU.b or of any
wide-metal rule.

| Check | Result |
|---|---|
| DRC, main and maximal decks | no violation |
| LVS | 252 devices and 15 ports match |
| Extraction | 2444 fF of wiring capacitance, no wire resistance |
| Fault layout_missing_via | caught by LVS |
| pair_current | met at tt, ss_cold and ff_hot |

The row of signoff/lna_core.toml is Q2's collector current from benches/core_dc.sp,
with every coil shorted. The extracted core gave the figures below in that run. The
schematic figures come from `signoff sim signoff/lna_core.toml core_dc --corner
tt,ss_cold,ff_hot --schematic --samples 0` and lie within 0.02 % of them.

| Corner | Extracted (mA) | Schematic (mA) |
|---|---|---|
| tt | 4.107 | 4.107 |
| ss_cold | 2.774 | 2.773 |
| ff_hot | 5.748 | 5.748 |

## Extracted capacitance of the RF nets

The table sums the wiring capacitors on each net in the Magic extraction (capacitance
only) that the same run of `signoff run signoff/lna_core.toml` wrote to
build/signoff/lna_core/netlists/lna_core.spice. The devices' own capacitances are in
their models and are not counted. The largest part of e1 is its coupling to Q1's
collector (xpair_vc1), and of c2 its coupling to e2 and to col. Each of these pairs of
nets runs as two straps side by side over one column of units.

| Net | Total (fF) | To VSS (fF) | Largest coupling (fF) |
|---|---|---|---|
| b1 | 23.9 | 13.5 | 8.3 to e1 |
| e1 | 51.7 | 10.3 | 32.8 to xpair_vc1 |
| b2x | 2.9 | 1.8 | 0.7 to xpair_b2 |
| xpair_b2 (Q2's base) | 29.5 | 16.3 | 9.8 to e2 |
| e2 | 49.7 | 10.1 | 29.1 to c2 |
| c2 | 83.5 | 18.2 | 29.1 to e2, 27.0 to col |
| col | 38.7 | 9.9 | 27.0 to c2 |
