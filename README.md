# ULURX

ULURX is a one-lane, source-synchronous, double-data-rate receiver macro for IHP SG13G2. It receives 800 Mbit/s of ground-referenced, single-ended data with a 400 mV swing, together with a forwarded differential clock of the same swing. A PMOS-input differential receiver turns the clock into a CMOS clock, a current-starved delay line skews it by one of 16 codes, and two PMOS-input StrongARM sense-amplifier flip-flops slice the data against an internal Vref on opposite clock edges. Vref comes from an rppd ladder through a 32-way transmission-gate mux. The macro runs from sg13_lv devices on a 1.2 V supply (1.08 to 1.32 V, -40 to 125 C).

```
              ckp ckn                 dcode[3:0]               vcode[4:0]
                 |  |                     |                        |
                 v  v                     v                        v
             +---------+  ck_rx     +-----------+  ck_dl     +-------------+
             |  clkrx  |----------->|   dline   |----------+ |   vrefgen   |
             +---------+            +-----------+          | +-------------+
                  ^ vbp               ^ vbn vbp            |        | vref
             +---------+              |                    |        |
   ibias --->|  bias   |--------------+                    v        v
             +---------+
                                                     +-----------------------+
   din ----------------------------------------------|        sampler        |--> q1 (rising edge)
                                                     |  local clock buffers, |--> q2 (falling edge)
                                                     |  two StrongARM FFs    |--> ckout
                                                     +-----------------------+
```

## Results

RESULTS_TABLE

## Getting started

The project needs `signoff`, the sign-off command installed on the design machines, with ngspice 45, Python 3.11 and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of a `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine, run the receive bench at typical, which prints errors, bits and power:

```
make receive
```

Run the tests:

```
make test
```

`.ci/run` installs what the project needs, builds the sizing tables, runs `make test`, prints `signoff/pending` and then runs `signoff run` on every configuration in `signoff/`.

## Blocks

BLOCKS_TABLE

## Benches

BENCH_TABLE

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | Ports, operating conditions, measured figures and the timing and voltage budgets |
| `doc/design_review.rst` | Findings of the design review, their fixes and the runs that cover them |
| `doc/design_notes.rst` | Design failures met on the way, with cause and fix |
| `signoff/pending` | Every row not met yet and every part not built yet |
