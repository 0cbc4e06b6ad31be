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

RESULTS_SOURCE

RESULTS_TABLE

RESULTS_EXTRA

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

Other targets run one bench at one corner (`make driver`, `delay`, `slicer`,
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
