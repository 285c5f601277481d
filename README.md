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
                                         VDD --choke 3 nH-- vdd_rf (core, load)
               Cb     Lg                                      |
 RFIN --+------||--+--LLL--+ b1                          Ld || Rd        VDD
        |          |       |                                  |           |
      Rin     bias feed   Q1 ---- vc1 (decoupled to e2)       |
        |                  | e1              COL -------------+------- Q4 --Rout--Co-- RFOUT
       VSS        R_E1 ----+--LLL--R--+ b2                    |                      |
                                Lt    |                      Q3 (base decoupled   detector B -> VDET_OUT
                                     Q2 ----------------------+   to e2)
                                      | e2 --- 30 pF --- vdd_rf
                                      +--- route to VSS

 TONE --+-- Ratt -- hv switch (TEST) --> RFIN
        +-- divider --> detector A -> VDET_IN      (both detectors on vdd_det,
                                                    200 ohm and 1.9 pF from VDD)
```

| Block | File | Contents |
|---|---|---|
| lna | design/lna_top.sp | top level: lna_periphery and lna_core (design/lna.sp includes every block) |
| lna_periphery | design/lna_top.sp | the core's straps, input network, RF supply, load, buffer and test path around the core |
| core_straps | design/lna_top.sp | series L and R of the core's b1, e1, b2x, e2 and col straps, from design/straps.sp, which the layout script writes |
| supply | design/supply.sp | the 3 nH choke from VDD to vdd_rf, the 30 pF from vdd_rf to Q2's emitter node, and the detectors' supply vdd_det, 200 ohm from VDD with 1.9 pF to VSS |
| input_network | design/input_network.sp | Cb, Lg, Lt with its 6 ohm, the RFIN shunt and the routes from the core to them |
| load | design/load.sp | Ld, Rd and Cload, with the route from the cascode collector |
| lna_core | design/lna_core.sp | Darlington pair, cascode, bias and both detectors, the detectors on their own supply pin vdd_det; drawn by layout/lna_core.py |
| darlington | design/darlington.sp | Q1 (8 x Nx=6, 2 mA), Q2 (8 x Nx=5, 4 mA), Q2's base-emitter capacitor, R_E1 |
| cascode | design/cascode.sp | Q3 (8 x Nx=5), base resistor and decoupling |
| bias | design/bias.sp | PTAT core, start-up, enable, Darlington replica, current sinks, detector switch logic |
| detector | design/detector.sp | one HBT envelope detector, used twice |
| buffer | design/buffer.sp | Q4 follower, its sg13_hv_nmos sink and the 28 ohm output resistor |
| test_path | design/test_path.sp | attenuator, sg13_hv_nmos switch, divider to detector A (TONE is not terminated) |
| route | design/route.sp | a route outside the core as series L and R with a shunt C |
| coil | design/coil.sp | lumped L with series R for Q = 10 at 5.5 GHz |

The coils are lumped models and sit outside the core. Each route from the core to a
coil, Cb or the buffer has an estimated L, R and C from the floorplan in
lna_periphery, and each RF strap inside the core a series L and R from its drawn
length and width, because Magic extracts neither. lna_core is simulated from its extracted layout in every bench of the
sign-off configuration, and the blocks outside it from the schematic. Resistors are
rsil or rppd, capacitors are cap_cmim, and every matched device is built from at
least eight repeated instances.

## Pins

| Pin | Kind | Function |
|---|---|---|
| VDD, VSS | supply | 2.25 to 2.75 V |
| RFIN | RF in | 50 ohm, DC blocked on chip |
| RFOUT | RF out | 50 ohm, DC blocked on chip |
| EN | digital at VDD | high enables every bias |
| TEST | digital at VDD | high closes the test switch and biases the detectors |
| TONE | RF in | tester tone, about 750 ohm to VSS through the divider and the attenuator, no 50 ohm termination |
| VDET_IN, VDET_OUT | DC out | detector outputs read by the tester |

The macro is specified behind its pins as a package and board present them: 0.1 nH
and 0.1 ohm in series with VSS, 0.5 nH and 0.2 ohm in series with VDD, and every
other pin referred to the board's ground. `benches/pins.sp` holds this pin model,
and every RF bench places it around the macro. It is the integration condition:
more inductance on VSS than the rows below were run with is not covered (see the
ground rows under Results).

## Results

The figures below come from one run of `signoff run signoff/lna.toml` made on
2026-12-25 with the design as committed here, the nominal pin model around the macro
in every RF bench. lna_core (pair, cascode, bias, detectors) is simulated from its
extracted layout (Magic, capacitance only) in every bench, and the blocks outside it
(buffer, test path, coils and routes) from the schematic, so signoff reports each row
as met or missed "on the schematic". The Source column says extracted core for these
rows, and model for the chain model's rows, which cascade blocks simulated the same
way. The typical column is tt at 2.5 V and 27 C. The worst column is the worst over
the five corners of the sign-off configuration, or over the 20 mismatch samples at tt
for the mismatch rows.

| Figure | Limit | Typical | Worst | Source | Status |
|---|---|---|---|---|---|
| S21, least over 5.15 to 5.85 GHz | at least 13 dB | 21.82 dB | 18.31 dB (ss_hot) | extracted core | met |
| S21 over the band, 20 mismatch samples at tt | at least 13 dB | mean 21.78 dB, sigma 0.51 dB | 20.90 dB (sample 6) | extracted core | met |
| noise figure, most over the band | at most 3.5 dB | 2.29 dB | 3.42 dB (ss_hot) | extracted core | met |
| noise figure at typical, stretch goal | at most 3.0 dB | 2.29 dB | | extracted core | met (stretch) |
| S11, most over the band | at most -8 dB | -18.92 dB | -11.54 dB (ss_hot) | extracted core | met |
| Rollett K, least over 0.1 to 20 GHz | above 1 | 1.74 | 1.50 (ff_cold) | extracted core | met |
| Rollett abs(delta), most over 0.1 to 20 GHz | below 1 | 0.935 | 0.937 (ss_hot) | extracted core | met |
| supply current settled within 5 % of final, 100 ns supply ramp | at most 2 us | 0.80 us | 1.13 us (ss_cold) | extracted core | met |
| supply current settled within 5 % of final, 1 us supply ramp | at most 2 us | 1.45 us | 1.77 us (ss_cold) | extracted core | met |
| supply power in normal mode | at most 22 mW | 21.10 mW | | extracted core | met |
| cascode VCE at 2.75 V and 85 C | at most 1.5 V | 1.37 V | 1.39 V (ss_cold, ss_hot) | extracted core | met |
| gain of a 5.5 GHz tone at -30 dBm in transient | at least 13 dB | 21.63 dB | 18.64 dB (ss_hot) | extracted core | met |
| test-mode estimate against S21 at 5.5 GHz | at most 1 dB | 0.00 dB (trim point) | 0.33 dB (ss_hot) | extracted core | met |
| test-mode estimate, 20 mismatch samples at tt | at most 1 dB | mean of the magnitudes 0.053 dB | 0.126 dB (sample 7) | extracted core | met |
| model S21 against the transistors at 5.5 GHz, ideal pins | at most 0.5 dB | 0.008 dB | 0.011 dB (ff_cold) | model | met |
| IIP3 at 5.5 GHz from the model, stretch goal | at least -10 dBm | -15.11 dBm | -19.70 dBm (ff_cold) | model | missed (stretch) |
| IIP3 from a two-tone transient at tt (own row, stretch goal) | at least -10 dBm | not measured | | extracted core | not measured (stretch) |
| S21 at 5.5 GHz from the model (own row) | at least 13 dB | 22.35 dB | 18.63 dB (ss_hot) | model | met |
| model S21 against the transistors at 5.5 GHz, nominal pins, tt (own row) | at most 0.5 dB | 0.64 dB | | model | missed |
| largest npn13G2 VCE at 2.75 V (own row) | at most 1.5 V | 1.35 V | 1.42 V (ss_cold) | extracted core | met |
| supply current settled within 5 % after EN rises (own row) | at most 2 us | 0.71 us | 0.93 us (ss_cold) | extracted core | met |
| peak supply current over final, both supply ramps (own row) | at most 1.3 | 1.00 | 1.00 (every corner) | extracted core | met |
| peak supply current over its final value after EN first rises after power-up (own) | at most 1.3 | 1.00 | 1.00 (every corner) | extracted core | met |
| supply current with EN low at 2.75 V, TEST low and high (own row) | at most 1 uA | 0.035 uA | 0.048 uA (ff_hot) | extracted core | met |
| test mode with the tone off rejects the part (own row) | rejected | rejected | every corner rejected | extracted core | met |
| test mode accepts a compliant part (own row) | accepted | accepted | every corner accepted | extracted core | met |
| test-mode estimate on ideal pins (own row) | at most 1 dB | 0.29 dB | 0.51 dB (ff_hot) | extracted core | met |
| S21 greatest less least over the band (own row) | at most 1.5 dB | 1.36 dB | 1.72 dB (ff_cold) | extracted core | missed |
| K, 0.1 to 20 GHz, no inductance on the ground pin (own row) | above 1 | 9.04 | 7.58 (ff_hot) | extracted core | met |
| abs(delta), 0.1 to 20 GHz, no inductance on the ground pin (own row) | below 1 | 0.935 | 0.937 (ss_hot) | extracted core | met |
| K, 0.1 to 20 GHz, 0.5 nH on the ground pin (own row) | above 1 | 0.59 | 0.37 (ff_cold) | extracted core | missed |
| abs(delta), 0.1 to 20 GHz, 0.5 nH on the ground pin (own row) | below 1 | 0.935 | 1.055 (ff_cold) | extracted core | missed |
| S11 over the band, 0.05 nH on the ground pin (own row) | at most -8 dB | -19.48 dB | -12.05 dB (ss_hot) | extracted core | met |
| S21 over the band, 0.05 nH on the ground pin (own row) | at least 13 dB | 21.73 dB | 18.28 dB (ss_hot) | extracted core | met |
| S11 over the band, 0.2 nH on the ground pin (own row) | at most -8 dB | -17.06 dB | -10.53 dB (ss_hot) | extracted core | met |
| S21 over the band, 0.2 nH on the ground pin (own row) | at least 13 dB | 21.96 dB | 18.37 dB (ss_hot) | extracted core | met |

The sp bench of the same run prints, as design figures without a limit, S22 of
-10.61 dB at tt and -9.24 dB at worst (ff_cold) over the band, and the S21 peak at
4.65 GHz at tt, from 4.40 GHz (ss_cold) to 4.85 GHz (ff_hot). The peak still lies
below the band at every corner, which is what the flatness row reads. The two-tone
row gives no value because at -51 dBm per tone an IM3 product lies only 12.8 dB above
the numerical floor at tt, where the post needs 20 dB; the readings at higher levels
are in the note Linearity.

The run ends with

    SIGNOFF OPEN lna (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

and `signoff run signoff/lna_core.toml` of the same day, which judges the drawn core
alone (DRC, LVS, extraction and its collector current), ends with

    SIGNOFF PASS lna_core: 6 passed; not applicable: lef, rebuilt, goals

The lock check passes and every row of the specification's locked table is met. (In a
clone with no lock folder of the specification beside it, as in CI's clean clone,
signoff prints the lock check as not applicable, and its verdict line says so.) The
misses are on the pending list, which CI prints: the in-band flatness at ff_cold, K
and abs(delta) with 0.5 nH on the ground pin (so more ground inductance than the
nominal 0.1 nH is not covered, though 0.2 nH keeps S11 and S21 inside their limits),
the chain model's agreement with the pin model around its blocks, the stretch goals of
IIP3, the targets of the corner rework that were missed after three attempts (Lg and
the gain spread), the low-gain setting, which is later work, and a listed miss of the
noise temperature test. The same benches at the crossings of the specification's
ranges are recorded in the note Crossings, the input noise sources in Noise
contributions, the drawn core in Layout of lna_core, the review findings in Design
review and the failures met on the way in Design failures.

## Use

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`,
Python 3.11 with numpy, scipy, scikit-rf, pytest and the klayout module (matplotlib for `make plots`), and the
sign-off command `signoff`, which runs the kit's DRC decks, Magic and netgen for the
core. The sign-off verdict is the last line that `signoff run` prints, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list
in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | installs the Python packages, simulates the whole LNA on every bench at the typical corner (with the mismatch samples) and prints one table of results |
| `make test` | installs the Python packages, draws the core, runs the kit-rule script and the pytest tests, then `signoff run` on each configuration in `signoff/` |
| `.ci/run` | installs the Python packages, runs `make test`, prints `signoff/pending` and its own run time |
| `make sim BENCH=sp CORNER=tt` | one bench at one corner while designing |
| `make layout` | draws lna_core and its block cells into build/layout/ |
| `make kit-rules` | the project's own check of LU.b and the wide-metal spacing on the drawn core |
| `make layout-picture` | regenerates doc/lna_core_layout.png from the drawn core |
| `make crossings` | the block benches at the crossings of the specification's ranges, outside CI |
| `make trim` | regenerates the test-mode trim constant at the typical corner |
| `make plots` | redraws the datasheet's curves in doc/ from build/signoff/lna after a sign-off run, and runs the detector law bench at the five corners |

`signoff/lna.toml` judges every row of the specification on the whole amplifier with
the extracted core. `signoff/lna_core.toml` judges the core alone: DRC, LVS,
extraction and its collector current at tt, ss_cold and ff_hot. The planted faults
(`tests/faults/`) are patches that the check applies to a copy: a DC block drawn 7 um
square instead of 70 um, which the gain row catches, the load resistor drawn with its
width and length swapped, which the chain model's S21 row catches, and a via left out
of the layout script, which LVS catches.

The chain model (`lna_model/`) is the `model` bench. At each corner it simulates the
input stage with its load and the buffer as two-ports, each in place with the whole
amplifier's bias, and cascades them with scikit-rf for S21 and S11, with the Friis
formula and each block's noise parameters for the noise figure, and with each block's
third-order product carried to the load with its phase for IIP3. It compares its S21
at 5.5 GHz with the whole amplifier's on transistors at the same corner.

The datasheet, with the tester procedure, is [doc/datasheet.rst](doc/datasheet.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | one SPICE subcircuit per block |
| benches/ | ngspice testbenches named as in the sign-off configuration |
| layout/ | the core's layout script, the kit-rule script, the picture script and the layout notes |
| lna_measure/ | figures from the benches' output (S-parameters, noise figure, noise shares, two-tone IIP3, gain, test-mode estimate) |
| lna_model/ | the chain model, its block readers and the model bench |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet with its plots and their script, design review, design failures, noise contributions, crossings and the layout picture |
