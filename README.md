# wiggle-ring

wiggle-ring is a transistor-level multiphase clock IP on SKY130 for the high-resolution digital PWM of a multiphase buck controller. Four coupled 5-stage CMOS inverter rings run at 400 MHz and give 40 phases 9 degrees apart, so adjacent taps are 62.5 ps apart, a quarter of one gate delay. One-way resistive links from each ring to the next hold adjacent rings a quarter of a stage apart, and weaker skip links to the ring after next leave that rotation as the only stable one. A regulator makes the 1.8 V ring rail from a 3.0 to 3.6 V input, an array of tap cells brings the 40 phases out as the PWM comparator would load them, and a test mode in SystemVerilog checks the phases and counts the frequency for the production tester.

```
 VREF ──►┌──────────┐ VRING  ┌──────────────────────────────────┐ 20 nodes ┌──────────┐ TAP[39:0]
 VIN ───►│  wr_reg  ├───────►│ wr_core                          ├─────────►│ wr_taps  ├──────────► PWM
         │ OTA, NVT │        │ ring0 ─► ring1 ─► ring2 ─► ring3 │          │ 20 tap   │
         │ follower │        │   ▲   main links, one way    │   │          │ cells    ├───┐
         └──────────┘        │   └── closing links ◄────────┘   │          └──────────┘   │
                             │   skip links r ─► r+2 (weaker)   │                         ▼
                             └──────────────────────────────────┘   ┌───────────────────────┐
 VDDL, TEST, REF_CLK, TCK ─────────────────────────────────────────►│ wr_test_front, _ctrl  ├──► SO, DONE
                                                                     └───────────────────────┘
```

## 1 Results

RESULTS_TABLE

## 2 Running it

The machine needs the SKY130 PDK under $PDK_ROOT, ngspice, Yosys (with read_slang), Icarus Verilog, GNU make, Python 3 with numpy and pytest, and `signoff`, the sign-off command of the project. On a fresh machine of that kind, these two commands set up and run everything:

    python3 -m pip install numpy pytest
    make test

`make test` builds the test logic's views, runs the edge code's tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which CI prints. `.ci/run` is the CI entry, and calls `make test`.

## 3 Layout of the repository

The repository holds the following.

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, and the generated transistor view of the front end |
| rtl/ | the test logic in SystemVerilog |
| benches/ | ngspice decks, their shared includes and the generated start states |
| edgetiming/ | the edge-timing code that reads the benches' raw files and prints their figures |
| tests/ | tests of the edge code, their cases, and the planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table and the design failures |
| runs/ | recorded CI and run times |
