# isocharge-dq

isocharge-dq is a DQ byte slice (eight DQ pins and a strobe, in the style of
HBM) for the base die of a stacked memory. It runs at 1.28 Gb/s per pin over a
4 mm silicon interposer in SG13G2 1.2 V CMOS, from 1.14 to 1.26 V and from 0
to 105 C. Its transmitter recycles charge. At each transition a switch first
shares the pad charge with an on-die cap_cmim store of about 3.7 pF, which
is meant to settle near mid-rail, and only then does the pull-up or pull-down
finish the edge. The receive side samples the far pad with two slicers on opposite edges
of a delayed strobe and deserialises each to 4 bits at 160 MHz.

## 1. Block diagram

```
 D0..D3 @ 320 MHz                                                    words @ 160 MHz
   |                                                                        ^
 ser4 --DCUR,DNXT--> recpulse --UP,DN,SWN,SWPB--> dq_driver --PAD--+      deser4 (even) <-- strongarm (OUT)   <-+
  ^ CK0/90/180/270          (PW2..PW0, REC, OE)    (store C_S)    |      deser4 (odd)  <-- strongarm (OUTB)  <-+-- far pad
  |                                                            pad_esd ==[ interposer 4 mm, 3 coupled lines ]== pad_esd
  |                                                                                         VREF <-- vref_ladder
 same cells, pattern 1010 --> strobe pad ==[ strobe line ]== pad_esd --> strobe_rx (VMID) --> delay_line --> OUT, OUTB
                                                                                                        +--> div4 --> CLKDIV
```

The cells are hand-written SPICE subcircuits in `cells/`, one a file, on the
kit's sg13_lv devices, rppd, cap_cmim and ESD diodes. The channel model is in
`channel/`, the testbenches in `benches/` and the measurement code in
`isocharge/`.

## 2. Results

The table below gives every row of the specification with the value this
release reaches. Rows marked *open* stand in `signoff/pending` with their
reasons.

All of them come from a run of `.ci/run` on a clean clone of commit 80d9e8d,
whose cells and benches this release keeps (`signoff run
signoff/isocharge_dq.toml`, 19 December 2026, 55 minutes on 8 cores), from the schematic of every cell with the kit's models; no layout is
drawn yet, and the models are not written yet. The lane compares 149 bits at
typical, which proves no low error rate.

| Figure | Value | Limit (budget) | Source | Run | Status |
|---|---|---|---|---|---|
| PRBS7 errors, transistor lane, tt | 6 of 149 bits (all on the odd slicer) | 0 | schematic | lane, tt | *open* |
| PRBS7 errors, transistor lane, ff | 0 of 142 bits | 0 at every corner, extracted driver | schematic | lane, ff | *open* (ss does not run) |
| Bits compared | 149 (tt), 142 (ff) | at least 127 | schematic | lane | *open* at ss |
| Eye width at the far pad at VREF | 0.64 UI (tt), 0.81 UI (ff) | 0.6 UI at ss (budget 0.77) | schematic | lane | *open*, ss does not run |
| DQ slice energy, strobe path over 8 | 1.10 pJ/b (tt) | 8 pJ/b (stretch 5, budget 1.11) | schematic | lane, tt | met |
| Recycling saving, REC high against low | -1.3 % | 15 % (stretch 25, budget 20) | schematic | driver, tt | *open* |
| Channel loss at 640 MHz | 2.004 dB (far pad 304 fF) | 1.9 to 2.1 dB | schematic | channel, tt | met |
| Slicer offset after trim | not measured | 12 mV | none | none | *open* |
| Delay step (ss) and range (ff) | 22.9 ps largest step and 1.53 UI range, at tt only | 40 ps, 1.1 UI | schematic | delay-line block testbench | *open* |
| Drift margin, training time, logic, flow | not built | see `signoff/pending` | none | none | *open* |

The lane and driver benches also give the following at typical. The slice
energy splits into 0.82 pJ/b for the pin's own cells (driver 0.47, recpulse
0.05, ser4 0.02, two slicers 0.22, two deserialisers 0.06) and 0.28 pJ/b for
its share of the strobe path and reference. The channel t50 is 196, 223 and
253 ps in even, quiet and odd mode (spread 57 ps). The lane chose PW code 3
(304 ps window), delay code 30 and VREF code 32 (0.610 V); the intrinsic
strobe path is 698 ps, the reference moves by 11 mV, and the store runs from
0.76 to 0.98 V. The driver bench splits the dq_driver energy into load
0.352/0.384, pre-drive 0.068/0.068 and switch drive 0.038/0 pJ/b with REC high
and low, beside 0.050/0.041 pJ/b in recpulse.

The far-pad eye of the typical lane is shown below, and the channel loss
after it.

![far-pad eye at tt](doc/figures/eye_tt.png)

![channel loss](doc/figures/channel_loss.png)

## 3. Set-up and use

The project needs `signoff`, the sign-off command installed on the design
machines, with ngspice 45 and the ihp-sg13g2 kit under `$PDK_ROOT`. Only a
final line SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

On a fresh machine the following two commands do all the set-up. The first
runs the transistor lane at typical (`make lane CORNER=ss` runs another
corner); the second runs the unit tests, `signoff run` on every configuration
in `signoff/`, and prints the open items.

    make lane
    make test

Both install the Python packages of `requirements.txt` first. CI runs
`.ci/run`, which installs make where it is missing and then runs `make test`.
A whole run takes about 55 minutes on 8 cores, because the transistor lane
takes about 50 minutes a corner on one core.

## 4. Design documents

The project's review of the plan, with the test or run that covers each
finding, is in `doc/design_review.rst`. Every design failure met while the
cells were built is in `doc/design_notes.rst`, with its cause and fix, and so
are the twelve recorded attempts at the recycling saving.

## 5. Open items

`signoff/pending` lists every row not met and every part not built yet,
each with its reason. CI prints it after the sign-off verdict.
