# isocharge-dq

isocharge-dq is a DQ byte slice (eight DQ pins and a strobe, in the style of
HBM) for the base die of a stacked memory. It runs at 1.28 Gb/s per pin over a
4 mm silicon interposer in SG13G2 1.2 V CMOS, from 1.14 to 1.26 V and from 0
to 105 C. Its transmitter recycles charge. At each transition a switch first
shares the pad charge with an on-die cap_cmim store of about 3.7 pF, which
settles near mid-rail, and only then does the pull-up or pull-down finish the
edge. The receive side samples the far pad with two slicers on opposite edges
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

The table below gives every figure of the specification that this release
measures, at typical unless stated. All figures come from schematic
simulation (no layout is drawn yet). Rows marked *open* stand in
`signoff/pending` with their reasons.

RESULTS_TABLE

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

## 4. Open items

`signoff/pending` lists every row not met and every part not built yet,
each with its reason. CI prints it after the sign-off verdict.
