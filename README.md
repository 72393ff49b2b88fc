# davgate

davgate is an avalanche-photodiode bias and gain-control macro for SKY130 optical receivers. It holds the multiplication gain M of an APD at a ratio set by a code on pins, within ±2.5 % at every corner, by the matched-reference technique ("A compact bias and gain control circuit for avalanche photodiodes", section II). A unity-gain APD1 on the 3.3 V rail and the multiplied APD2 on the bias pin see the same light. A five-stage Dickson pump makes the APD2 bias, and a trimmed StrongARM comparator, clocked at 50 MHz with the pump, gates the pump and drives a bleed so that the two anode voltages are equal. M is then RL1/RL2.

```
 VDD3 ──APD1──A1──┐                         BIAS ──APD2──A2──┐
                  │ RL1 (120 Ru)              ▲  ▲           │ force switch (GAIN)
                  │                           │  └─ bleed    │ RL2 string (12 Ru)
          V1 ◄────┘ sense                ┌────┴─────┐        │ sense switch (GAIN)
          │                              │ pump      │ V2 ◄──┘
          ▼                              │ chains    │   │
   ┌─ cmp_core ─────────────────┐        │ 1, 2, 4   │   │
   │ test mux ◄── TP, TN, TEST  │        └────▲──────┘   │
   │ PMOS preamp ◄── trim DAC   │      pump_drv (NOC, LS) │      ovp ◄── BIAS divider
   │ StrongARM + SR latch ──────┼─ DEC ─► loop_ctrl ◄─────┼──────┘ (OVP)
   └────────────┬───────────────┘      ▲    │ PUMP_EN[2:0], BLEED_EN
              DOUT                 CLK, EN
```

## 1 Results

The design is being assembled, and no figure has been signed off yet. Every row that is not met or not built stands in signoff/pending with its reason.

## 2 Use

The project needs the `signoff` command, installed on the machine, besides ngspice, Yosys, Icarus Verilog and the SKY130 PDK under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The two commands are:

    make         # the main run: the whole circuit at M = 40, typical corner
    make test    # all of CI: build from source, project tests, signoff run on each configuration

.ci/run installs the Python packages into build/venv and calls `make test`.
