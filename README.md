# patrol-lna

patrol-lna is a 5.5 GHz low-noise amplifier hard macro for the receive path of a
5 GHz WLAN radio (5.15 to 5.85 GHz) on IHP SG13G2. It runs from one 2.25 to 2.75 V
supply and matches 50 ohm at both RF ports. The input stage is a Darlington pair of
npn13G2 under emitter-inductor degeneration, with an npn13G2 cascode, a damped LC
load and an emitter-follower buffer into 50 ohm. A self-biased PTAT reference with
a beta-helper replica of the pair sets every current. A test mode lets a production
tester screen the gain with one CW tone and DC voltmeters.

## Block diagram

```
               Cb     Lg                              VDD
 RFIN --+------||--+--LLL--+ b1                        |
        |          |       |                      Ld || Rd
      Rin     bias feed   Q1 ---- vc1 (decoupled)      |
        |                  | e1              COL ------+------ Q4 --Co-- RFOUT
       VSS        R_E1 ----+--LLL--+ b2               |               |
                                Lt |                  Q3 (base VCB)   detector B -> VDET_OUT
                                  Q2 -----------------+
                                   |
                                  Le
                                   |
                                  VSS

 TONE --+-- 50 ohm to VSS
        +-- Ratt -- hv switch (TEST) --> RFIN
        +-- divider --> detector A -> VDET_IN
```

| Block | File | Contents |
|---|---|---|
| lna | design/lna.sp | top level: coils, DC block, input shunt, load, core, buffer, test path |
| lna_core | design/lna_core.sp | Darlington pair, cascode, bias and both detectors |
| darlington | design/darlington.sp | Q1 (8 x Nx=2), Q2 (8 x Nx=5), base-emitter capacitors, R_E1 |
| cascode | design/cascode.sp | Q3 (8 x Nx=5), base resistor and decoupling |
| bias | design/bias.sp | PTAT core, start-up, enable, Darlington replica, current sinks |
| detector | design/detector.sp | one HBT envelope detector, used twice |
| buffer | design/buffer.sp | Q4 follower and its sg13_hv_nmos sink |
| test_path | design/test_path.sp | TONE termination, attenuator, sg13_hv_nmos switch, divider to detector A |
| coil | design/coil.sp | lumped L with series R for Q = 10 at 5.5 GHz |

The coils are lumped models and sit outside the core. Resistors are rsil or rppd,
capacitors are cap_cmim, and every matched device is built from at least eight
repeated instances.

## Pins

| Pin | Kind | Function |
|---|---|---|
| VDD, VSS | supply | 2.25 to 2.75 V |
| RFIN | RF in | 50 ohm, DC blocked on chip |
| RFOUT | RF out | 50 ohm, DC blocked on chip |
| EN | digital at VDD | high enables every bias |
| TEST | digital at VDD | high closes the test switch and biases the detectors |
| TONE | RF in | tester tone, 50 ohm rppd termination to VSS |
| VDET_IN, VDET_OUT | DC out | detector outputs read by the tester |

## Results at typical

The figures below come from one run of `signoff run signoff/lna.toml` on the
schematic (every block as transistors, no layout), made on 2026-12-23 with the
design as committed here. The typical column is the tt run at 2.5 V and 27 C. The
worst column is the worst over the five corners of the sign-off configuration, as
signoff's `spec/table.md` gives it. Rows marked open or missed are on the pending list
(`signoff/pending`) with their reasons.

| Figure | Limit | Typical (schematic) | Worst (schematic) | Status |
|---|---|---|---|---|
| S21, least over 5.15 to 5.85 GHz | at least 13 dB | 19.35 dB | 14.17 dB (ss_hot) | met |
| S21 at 5.5 GHz | | 20.02 dB | | |
| S21 over the band, 20 mismatch samples at tt | at least 13 dB | | 17.30 dB | met |
| noise figure, most over the band | at most 3.5 dB | 3.16 dB | 4.99 dB (ss_hot) | open |
| noise figure at typical, stretch goal | at most 3.0 dB | 3.16 dB | | missed (stretch) |
| S11, most over the band | at most -8 dB | -9.24 dB | -3.89 dB (ff_cold) | open |
| Rollett K, least over 0.1 to 20 GHz | above 1 | 194 | -195 (ss_cold) | open |
| Rollett abs(delta), most over 0.1 to 20 GHz | below 1 | 0.884 | 0.893 (ss_hot) | met |
| bias at 95 %, 100 ns supply ramp | at most 2 us | 0.37 us | | met |
| bias at 95 %, 1 us supply ramp | at most 2 us | 0.96 us | 1.21 us (ss_cold) | met |
| supply power in normal mode | at most 22 mW | 21.02 mW | | met |
| cascode VCE at 2.75 V and 85 C | at most 1.5 V | 1.38 V | 1.40 V (ss process) | met |
| gain of a 5.5 GHz tone at -30 dBm in transient | at least 13 dB | 20.27 dB | 15.26 dB (ss_hot) | met |
| test-mode estimate against S21 at 5.5 GHz | at most 1 dB | 0.00 dB (trim point) | 0.41 dB (ff_cold) | met |
| test-mode estimate, 20 mismatch samples at tt | at most 1 dB | | 0.083 dB | met |
| model S21 against the transistors | at most 0.5 dB | not measured | | open, no model yet |
| IIP3 at 5.5 GHz from the model, stretch goal | at least -10 dBm | not measured | | open, no model yet |
| largest npn13G2 VCE at 2.75 V (own row) | at most 1.5 V | 1.40 V | 1.48 V (ff_cold) | met |
| bias at 95 % after EN rises (own row) | at most 2 us | 0.26 us | 0.40 us (ss_cold) | met |
| test mode with the tone off rejects the part (own row) | rejected | rejected | every corner rejected | met |
| test mode accepts a compliant part (own row) | accepted | accepted | every corner accepted | met |

The sign-off verdict of this run is SIGNOFF OPEN, with the rows above marked open
and the parts not built yet on the pending list.

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`,
Python 3.11 with numpy, scipy, scikit-rf and pytest, and the sign-off command
`signoff`. The sign-off verdict is the last line that `signoff run` prints, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the
pending list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, simulates the whole LNA on every bench at the typical corner (with the mismatch samples) and prints one table of results |
| `make test` | installs the Python packages, runs the pytest tests, then `signoff run` on each configuration in `signoff/` at every corner |
| `.ci/run` | installs the Python packages, runs `make test` and prints `signoff/pending` |
| `make sim BENCH=sp CORNER=tt` | one bench at one corner while designing |
| `make trim` | regenerates the test-mode trim constant at the typical corner |

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit per block |
| benches/ | ngspice testbenches named as in the sign-off configuration |
| lna_measure/ | figures from the benches' output (S-parameters, noise figure, gain, test-mode estimate) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| doc/ | design review and design failures |
