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

RESULTS_TABLE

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
