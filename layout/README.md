# Layout of lna_core

The core is drawn from source by `layout/lna_core.py`, a klayout.db script that places
the kit's SG13_dev PCells (npn13G2, npn13G2V, nmosHV, pmosHV, rppd, rsil, cmim, ptap1,
ntap1) and joins them with straight metal. No GDS is committed. `make layout` writes
build/layout/lna_core.gds and one GDS for each block cell beside it (darlington,
cascode, bias, detector, detector_pair).

## Floorplan

The core is 358.8 um wide and 206.8 um tall. Coordinates below are in um from its
origin, with the left edge at x = 0 and the bottom edge at y = -4.0. The bias block
fills the left side. Its replica (helper, reference, xre1r, xroffset and the feed
resistors) sits at its lower right, against Q1, and its units line up row for row
with the pair's.
The pair and the cascode stand side by side as three columns (Q1, Q2, Q3), so every RF
port leaves downwards on the bottom edge, facing the off-core coils. Their decoupling
capacitors are stacked above them. The detector pair takes the upper right, with its
four ports on the top edge.

| Port | Edge | x (um) | y (um) | Metal | Width (um) | Goes to |
|---|---|---|---|---|---|---|
| feed | bottom | 160.7 to 161.7 | -4.0 | Metal3 | 1.0, along the edge | Lg side of Cb (net a) |
| b1 | bottom | 163.7 to 165.7 | -4.0 | Metal2 | 2.0 | Lg |
| e1 | bottom | 168.6 to 172.3 | -4.0 | Metal3 | 3.65 | Lt |
| b2x | bottom | 176.5 to 180.8 | -4.0 | Metal2 | 4.3 | Lt |
| e2 | bottom | 181.4 to 185.0 | -4.0 | Metal3 | 3.6 | Le |
| col | bottom | 205.8 to 209.0 | -4.0 | Metal3 | 3.2 | Ld, Rd and the buffer |
| det_a | top | 238.1 to 239.9 | 202.8 | Metal3 | 1.8 | tone divider |
| vdet_in | top | 263.6 to 265.4 | 202.8 | Metal3 | 1.8 | pin |
| det_b | top | 305.8 to 307.6 | 202.8 | Metal3 | 1.8 | RFOUT |
| vdet_out | top | 331.3 to 333.1 | 202.8 | Metal3 | 1.8 | pin |
| nbuf | right | 358.8 | 71.5 to 72.0 | Metal4 | 0.5 | buffer sink gate |
| test | left | 0.0 | 79.5 to 80.0 | Metal4 | 0.5 | pin |
| en | left | 0.0 | 80.5 to 81.0 | Metal4 | 0.5 | pin |
| vdd | left and right | 0.0 and 358.8 | 68.4 to 73.4 | Metal2 | 5.0 | supply |
| vss | left and right | 0.0 and 358.8 | 73.9 to 83.9 | Metal1 | 10.0 | ground |

The RF ports are stubs of 5.7 um from the bottom of the columns to the edge. The feed
port is the end of a Metal3 line along the bottom edge from xrfeed, 2 um left of b1.
The routes beyond the edges are not extracted, so design/lna.sp gives each of them its
own series L and shunt C.

The supply rails cross the whole core under the bias block's routing channel and
through the pair's own rails. VDD is 5 um of Metal2 and VSS 10 um of Metal1, each
rated about 10 mA by the kit's technology LEF (2 and 1 mA/um).

## Sizes

Every size that the input network's tuning may move is read from two tables at the
top of the script: `PAIR` (Q1, Q2 and Q3 as npn13G2 Nx and instance count, cx1, cx2,
cvc1, cdec, R_E1, R_C1, R_cb, R_b2 and the damping resistor) and `REPLICA` (xre1r,
xroffset, xrhc, xrfeed and the xrhb string). The columns, straps, capacitor places
and rail heights follow from them, so a resize is a change of one entry there and of
the same device in design/*.sp. LVS fails on any difference between the two. A pair
of 10 units of Nx=3 and 10 units of Nx=6, with cx1 of 12 um, cx2 of 28 um and R_E1 of
5 um, redrew clean in DRC and LVS against a schematic changed to match, with no
other change to the script.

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
- MIM capacitors lie over the columns or over the MOS rows. The bottom plate drops to
  its strap through Via3 and Via4, and the top plate leaves on a TopMetal1 tab to a
  pad beside the Metal5 plate. The two decoupling capacitors above the pair share one
  VSS plate.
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
misses.

The row of signoff/lna_core.toml is Q2's collector current from benches/core_dc.sp,
with every coil shorted. The extracted core gave 4.21 mA at tt, 2.73 mA at ss_cold
and 5.91 mA at ff_hot, and the schematic the same within 0.01 %.

## Extracted capacitance of the RF nets

Total capacitance of each net in the Magic extraction (capacitance only) that signoff
makes for the core's configuration. The largest part of c2 is its coupling to e2
(32 fF) and to col (27 fF), through the straps over the Q2 and Q3 units.

| Net | Total (fF) | To VSS (fF) |
|---|---|---|
| b1 | 18.9 | 12.8 |
| e1 | 26.5 | 7.4 |
| b2 (xpair) | 32.2 | 17.1 |
| e2 | 57.7 | 12.3 |
| c2 | 87.1 | 18.2 |
| col | 39.0 | 9.9 |
