# isocharge-dq

isocharge-dq is a DQ byte slice (eight DQ pins and a strobe, in the style of
HBM) for the base die of a stacked memory. It runs at 1.28 Gb/s per pin over a
4 mm silicon interposer in SG13G2 1.2 V CMOS, from 1.14 to 1.26 V and from 0
to 105 C. Its transmitter recycles charge. At each transition a switch first
shares the pad charge with an on-die cap_cmim store of about 3.7 pF, which
settles near mid-rail, and only then does the pull-up or pull-down finish the
edge. The receive side samples the far pad with two slicers on opposite edges
of a delayed strobe and deserialises each to 4 bits at 160 MHz. The strobe
path runs from a local regulated supply, and the logic calibrates the slicers
and trains the strobe delay and the reference on the die.

## 1. Block diagram

```
 logic 16b @ 80 MHz (rtl/dq_ctrl)                                      logic 16b @ 80 MHz
   |                                                                              ^
 ser4 --DCUR,DNXT--> recpulse --UP,DN,SWN,SWPB--> dq_driver --PAD--+      deser4 (even) <-- strongarm (OUT)   <-+
  ^ CK0/90/180/270      (PW2..PW0, REC, OE)         (store C_S)    |      deser4 (odd)  <-- strongarm (OUTB)  <-+-- far pad
  |                                                             pad_esd ==[ interposer 4 mm, 3 coupled lines ]== pad_esd
  |                                                                                        VREF <-- vref_ladder
 same cells, pattern 1010 --> strobe pad ==[ strobe line ]== pad_esd --> strobe_rx (VMID) --> delay_line --> OUT, OUTB
                                                                                  strobe_reg (VREG) --^      +--> div4
 pw_ring (PW count)  delay_ring (codes per UI)  --> counted by the logic
```

The cells are hand-written SPICE subcircuits in `cells/`, one a file, on the
kit's sg13_lv devices, npn13G2, rppd, cap_cmim and ESD diodes. The channel
model is in `channel/`, the testbenches in `benches/`, the measurement code in
`isocharge/`, the logic in `rtl/` (described in `doc/logic.rst`) and the
real-number models in `model/` (described in `doc/model.rst`).

## 2. Results

The table below gives every row of the specification with the value this
release reaches. Rows marked *open* stand in `signoff/pending` with their
reasons.

All of them come from a run of `.ci/run` on a clean clone of commit 5e784d3,
whose cells and benches this release keeps (`signoff run
signoff/isocharge_dq.toml`, 20 December 2026), from the schematic of every
cell with the kit's models, except the rows marked model, which come from the
real-number models with parameters measured at the same corner. No layout is
drawn yet. The lane compares the 127 bits of one PRBS7 period at each corner,
which proves no low error rate.

| Figure | Value | Limit | Source | Run | Status |
|---|---|---|---|---|---|
| PRBS7 errors, transistor lane, tt | 0 of 127 bits | 0 | schematic | lane, tt | met |
| PRBS7 errors, transistor lane, every corner | 0 (tt), 5 (ss, odd slicer), 0 (ff) of 127 | 0, extracted driver | schematic | lane | *open* |
| Bits compared | 127 at tt, ss and ff | at least 127 | schematic | lane | met |
| Eye width at the far pad at VREF | 0.85 (tt), 0.52 (ss), 0.92 (ff) UI | 0.6 UI at ss | schematic | lane | *open* |
| DQ slice energy, strobe path over 8 | 1.41 pJ/b (tt) | 8 pJ/b (stretch 5) | schematic | lane, tt | met |
| Recycling saving, REC high against low at the same PW code | 2.0 % (PW 2, 472/457 ps window) | 15 % (stretch 25) | schematic | driver, tt | *open* |
| Channel loss at 640 MHz | 2.00 dB (far pad 294 fF) | 1.9 to 2.1 dB | schematic | channel, tt | met |
| Slicer offset after trim, 30 samples | 6.41 mV worst | 12 mV | schematic | slicer, tt | met |
| Delay step at ss | 34.5 ps largest | 40 ps | schematic | delay, ss | met |
| Delay range at ff | 1.24 UI | 1.1 UI | schematic | delay, ff | met |
| Smallest delay step | 16.8 (tt), 22.4 (ss), 12.7 (ff) ps | above 0 | schematic | delay | met |
| Delay change for a 5% supply step, codes 0, 32, 63 | at most 0.054 UI (ss, 10 ns edge) | 0.065 UI at the trained code (plan) | schematic | delay | met |
| Drift margin, 5% step in a 0 to 105 C ramp | 0.369 (tt), 0.380 (ff) UI; ss stops | 0.2 UI | model | model | *open* at ss |
| Training time | 4,862 (tt), 4,934 (ff) word clocks; ss stops | 20,000 | model | model | *open* at ss |
| Model against transistors, eye width | not compared yet | 20 % | none | none | *open* |
| Logic bench failures | 2 (the ss cases, which have no parameter file) | 0 | model | logic | *open* |
| Logic bench cases | 10 | at least 3 | model | logic | met |
| Unknown outputs after reset | 0 | 0 | Icarus | logic | met |
| OpenROAD flow, routing and slack | not built | see `signoff/pending` | none | none | *open* |

The project's own rows add the strobe receiver's duty-cycle error after
trim, 4.3 ps worst over 30 samples at ss (limit 10 ps), one VREF code step
settled to half an LSB in 25.6 ns at ss (limit 100 ns), and a VREF kickback
ripple of 1.04 mV at ff (limit 2 mV).

The lane and driver benches also give the following at typical. The slice
energy splits into 1.10 pJ/b for the pin's own cells and 0.31 pJ/b for its
share of the strobe path and reference. recpulse draws 0.27 pJ/b of it
against a budget line of 0.05 pJ/b. With REC low on the toggling pattern the
near pad is high for 778.6 ps and low for 784.5 ps, and the far-pad mean is
0.589 V. The switches conduct for 354 ps (NMOS) and 344 ps (PMOS) at their
gates, the least gap to an output device is 46 ps, and the store averages
0.532 V. The driver's energy is 0.420 pJ/b with REC high and 0.429 pJ/b with
REC low at the same code (load 0.299 against 0.353, pre-drive 0.075, switch
drive 0.046 pJ/b), which is 12.5% below REC low at the shortest window, a
figure printed for information only. The strobe path from the pad to the
delay line's output is 1.72 ns at code 0 at typical (delay bench). At the
model's codes, training on the model at typical chose PW code 1, delay code
11 and VREF code 31, and it assumes 1 mV rms of slicer noise and 3 ps rms of
random jitter, which no run has measured. In that CI run the lane took 18.5 to 20.2 minutes of
wall time and 26 to 29 CPU-minutes a corner, and the whole of `.ci/run` took 39 minutes of
wall time and 204 CPU-minutes on 8 cores.

The far-pad eye below is folded from the two segments' own bits of the
typical lane in that CI run, and the channel loss after it comes from the
channel bench at typical on the same cells.

![far-pad eye at tt](doc/figures/eye_tt.png)

![channel loss](doc/figures/channel_loss.png)

The training trace and the drift run below come from the model at typical.
Their parameter file measured the channel at PW code 1, while the logic later
chose another code, so they show how the loop behaves and are no result.

![training on the model](doc/figures/train_tt.png)

![drift run on the model](doc/figures/drift_tt.png)

## 3. Stand-ins in the lane

The lane bench keeps every cell of the victim's data path and of the strobe
path as transistors. The cells outside those paths are replaced by the
stand-ins below, each measured by the same script at the same corner.

| Stand-in | Stands for | Measured by |
|---|---|---|
| Aggressor replay sources (2 ohm) | ser4, recpulse and dq_driver of each aggressor | a run of the victim transmitter alone, whose mean near-pad edges are replayed on the aggressors' bits (PRBS7 shifted by 42 and 85) |
| Near-pad capacitors | the two slicer inputs at each near pad | slicers with CLK low |
| Strobe near-pad capacitor | strobe_rx input at the strobe's near pad | a ramp on strobe_rx's input |
| Aggressor far-pad capacitors | two slicer inputs and an idle driver | ramps on the real cells |
| Clock-spine capacitors | CLK and CLKDIV pins of the other seven pins' slicers and deserialisers | clock sources at the spine's level |
| Kickback capacitors | charge that the other pins' slicers put into VREF on each clock edge | VREF charge per rising clock edge |

The PRBS7 period runs as two segments of 64 and 63 bits in parallel ngspice
processes. Each starts from the store, VREF and VREG levels that short runs of
the same script measured, with 20 bits of the preceding sequence, and every
bit is compared exactly once.

## 4. Set-up and use

The project needs `signoff`, the sign-off command installed on the design
machines, with ngspice 45, Verilator 5 and Icarus Verilog 13, and the
ihp-sg13g2 kit under `$PDK_ROOT`. Only a final line SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`.

On a fresh machine the following two commands do all the set-up. The first
runs the transistor lane at typical (`make lane CORNER=ss` runs another
corner); the second runs the unit tests, `signoff run` on every configuration
in `signoff/`, and prints the open items.

    make lane
    make test

Both build the project's own Python environment under `build/venv` from
`requirements.txt` first. CI runs `.ci/run`, which installs make, python3 and
its venv module where they are missing and then runs `make test`.

Other targets run one bench at one corner (`make driver`, `delay`, `delay_supply`, `slicer`,
`strobe`, `model`, `logic`, `channel`), the recycling sweep (`make sweep`),
and training and drift on the model (`make train SEED=3`, `make drift`).

## 5. Design documents

The review of the plan and of the first lane, with the test or run that
covers each finding, is in `doc/design_review.rst`. Every design failure met
while the cells were built is in `doc/design_notes.rst`, with its cause and
fix, and so are the fifteen recorded attempts at the recycling saving.

## 6. Open items

`signoff/pending` lists every row not met and every part not built yet,
each with its reason. CI prints it after the sign-off verdict.
