# Osalume

Osalume is a unity-gain reference buffer for a CMOS image sensor on SKY130. It drives the shared column ramp and reference line (500 pF, or 1 nF in its second range) from a 1.62 V to 1.98 V supply between -20 C and 85 C, and is powered down between frames with its output at high impedance.

The amplifier has four inverting stages and one Miller capacitor, Cm, from the output back to the first stage's output. A series RC load on the third stage (a MIM capacitor Ca and an active triode resistor Ra) and two common-source feedforward stages (FF1 and FF2) place the zeros that keep the loop stable into the line.

```
                 +------------------------ Cm ---------------------------+
                 |                                                       |
inp --+  +-------v--+  v1   +--------+  v2   +--------+  gp  +-----------+-+
      +->| stage 1  |------>| stage 2|------>| stage 3|--+-->|  output     |
fb  --+  | folded   |   |   |  NMOS  |       |  PMOS  |  |   |  Monticelli |--+-- out
         | cascode  |   |   |   CS   |       |   CS   |  Ca  |  class AB   |  |
         +----+-----+   |   +--------+       +--------+  |   |             |  CL (line)
              | d       |                          Ra to vdd |             |
              |         +------------ FF2: NMOS CS, gate v1, drain out --->|
              +---------------------- FF1: NMOS CS, gate d, drain gn ----->|
                                                              +-------------+
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, and ground |
| inp | input | level to buffer, 0.8 V to 1.3 V |
| fb | input | inverting input, tied to out at the load |
| out | output | line drive, high impedance in power-down |
| ibias | input | 10 uA sunk into an NMOS diode, also in power-down |
| pd | input | power-down, high is down |
| range | input | high selects the 1 nF range |

The top cell is `.subckt osalume vdd vss inp fb out ibias pd range`.

## Results

Every figure below comes from the schematic, simulated by `signoff run signoff/osalume.toml` at the five locked corners and three crossings (ss, 1.62 V, -20 C with low passives; ff, 1.62 V, 85 C; ff, 1.98 V, -20 C with high passives). It is the worst over those corners unless a corner is named. Nothing has been drawn or extracted yet.

| Figure | Limit | Worst (schematic) | Where |
|---|---|---|---|
| Unity-gain bandwidth, 500 pF | at least 1 MHz | 1.47 MHz | ss_hot |
| Unity-gain bandwidth, 1 nF | at least 0.6 MHz | 1.45 MHz | ss_hot |
| Phase margin, 500 pF | at least 55 deg | 59.0 deg | ff, 1.62 V, 85 C |
| Phase margin, 1 nF | at least 55 deg | 59.6 deg | ff, 1.62 V, 85 C |
| Open-loop DC gain at 0.9 V | at least 85 dB | 120.8 dB | ff, 1.62 V, 85 C |
| Output ripple after settling | at most 0.5 mV | below 0.001 mV | every corner |
| Wake-up to 1% of 0.9 V from 0 V, 1 nF | at most 20 us | 0.98 us | ss_hot |
| 1% settling, 0.8 V to 1.3 V, 500 pF | at most 3 us | 1.38 us | ss_cold |
| 1% settling, 1.3 V to 0.8 V, 500 pF | at most 3 us | 1.34 us | ss_cold |
| Lowest input followed within 5 mV | at most 0.8 V | 0.6 V (end of the ramp) | every corner |
| Power-down supply current, 85 C | at most 1 uA | 0.19 uA | ff |
| Power-down output current, 85 C | at most 1 uA | 0.06 uA | ff |
| Active supply current, 1 nF range | at most 1 mA | 215 uA | tt |
| Settled error, whole buffer from power-down | at most 5 mV | 0.03 mV | ss_hot |
| Input-referred noise at 10 kHz (stretch) | 60 nV/rtHz | 80.7 nV/rtHz, missed | ss_hot |
| Offset sigma, 30 mismatch samples (stretch) | 2 mV | 1.57 mV | tt |
| Model against transistors, 1% settling | within 15% | not built | |

The model row is on signoff/pending, with the drawn core, its own configuration, the planted faults and the datasheet.

## Use

You need ngspice, Python 3 with the packages in requirements.txt, and the `signoff` command, which is the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on signoff/pending.

| Command | What it does |
|---|---|
| `make main` | runs the main benches at the typical corner and prints their figures as a table |
| `make test` | runs the unit tests, then `signoff run signoff/osalume.toml` at every corner |

`bash .ci/run` installs the Python packages and runs `make test`, as CI does.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit per block |
| benches/ | ngspice testbenches and their waveform measurements |
| model/ | nodal macromodel and the sizing sweep of stages 2 and 3 |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
| tests/ | unit tests of the measurement code |
