# Layout of lna_core

The core is drawn from source by `layout/lna_core.py`, a klayout.db script that places
the kit's SG13_dev PCells (npn13G2, rppd, rsil, cmim, nmosHV, ptap1) and joins them with
straight metal straps. No GDS is committed. `make layout-blocks` writes one GDS per block
cell into build/layout/, and the whole core goes to build/layout/lna_core.gds once the
bias block is drawn.

## Method

- Matched HBTs are columns of equal units at a 7.11 um pitch, where the pSD rings of
  neighbours meet. Each column has its emitter and collector on Metal3 straps over the
  units and its bases on a Metal2 strap to the left.
- A ptap1 strip runs beside every column, with its pSD joined to the rings. The rings
  that the PCell draws carry no contact, so these strips are the substrate ties of the
  collectors and of every MOS nearby.
- MIM capacitors lie over the columns where one plate belongs to a strap below. The
  bottom plate drops to its strap through Via3 and Via4, and the top plate leaves on a
  TopMetal1 tab to a pad beside the Metal5 plate.
- Q2's emitter (e2), c2 and the cascode's collector (col) carry up to 6 mA. Their straps
  are 3.6, 3.2 and 3.2 um of Metal3, rated 2 mA/um in the kit's technology LEF, and each
  unit reaches them through at least 7 Via2 cuts of 0.4 mA each. The emitter and
  collector straps of a column are 2.4 um apart, to keep their coupling down.
- The detectors are one cell placed twice side by side in one orientation. Each holds a
  shorted dummy npn13G2 at both ends of its follower column and a shorted dummy bar on
  both sides of its divider, which LVS drops.
- A block drawn for the core keeps its labels to itself (`labelled=False`). The core's
  top cell lifts the ones it needs under unique names, for example `xdet_in_e`, so no two
  nets share a label after flattening.

## Checks

| Check | Command | Deck |
|---|---|---|
| DRC | `signoff run` on a configuration of kind analog | the kit's main and maximal KLayout decks |
| LVS and extraction | the same run | Magic and netgen, through signoff |
| LU.b and wide-metal spacing | `python3 layout/kit_rules.py GDS TOP`, or `make kit-rules` on the core | the project's own script |

The project's script is stricter than the kit's deck in three places, all shown by its
tests. It flags the part of an N+ area that lies beyond 20 um of a tie, where the deck
flags only an area that no tie's halo touches. It counts only a contacted tie, so an
npn13G2 with no ptap1 near its collector fails, where the deck accepts its uncontacted
ring. It measures the space between two wide lines, which the deck's shielded check
misses.
