PAM4 transmitter lane
=====================

A quarter-rate PAM4 transmitter lane for a board-level accelerator link, 2.5 GBd
(5 Gb/s) in IHP SG13G2 1.2 V CMOS. It carries 56 slice bits per 312.5 MHz cycle from
the logic to the pads through a static CMOS 8:4 serialiser, a 4:1 stage of 1-UI pulse
generators and a 6-bit segmented SST DAC. It ports the DAC transmitter of "A 3.0 pJ/b
112 Gb/s Wireline Transceiver with 5-tap DSP-Based TX and Dual-PD-Mode RX in 28-nm
CMOS" (Lin et al.), and keeps that design's discharge-enhanced pulse generator
(section III.A).

```
             ck0 ck90 ck180 ck270 ck312
                 |  tx_clkbuf x5
                 v
d[55:0] --> 7 x tx_slice ------------------------------------------------> padp/padn
            tx_ser84 (8:4) -> tx_mux41 true/compl (4:1 pulse stage)
            -> tx_predrv_l/_s -> tx_leg x weight (SST, rppd)
            slices B0 B1 B2 B3 (weights 1 2 4 8), T0 T1 T2 (16 each)

padp/padn (200 fF) -> package -> 50 cm stripline -> package -> 200 fF -> 100 ohm
```

RESULTS_TABLE

Tools
-----

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off tool
installed on this machine. `signoff run signoff/lane.toml` judges the specification's
rows. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list in signoff/pending, which CI prints.

Commands
--------

Each command sets up what it needs (a venv under build/, the xschem netlists).

```
make lane     # the lane at typical, through signoff's corner header and netlists
make test     # the tests
```

`make lane-slow` runs the lane at the slow corner, and `make signoff` runs every
configuration in signoff/ as CI does. CI runs `.ci/run`.
