# lawtrim-chargepump

A regulated 3.00 V charge pump for the program and read-boost supply of an embedded EEPROM on IHP SG13G2, with the production trim that sets it to within 50 mV. The macro runs from the 1.2 V core supply (1.08 to 1.32 V, -40 to 85 C), drives 30 pF of cap_cmim and 0 to 40 uA, and takes a 100 MHz clock and a 0.600 V reference.

A three-stage Pumping Gain Increase (PGI) charge pump runs only in the clock cycles that a clocked comparator asks for, so the output is a sawtooth. Its lowest point in each skip cycle (the valley) is the regulated level. The comparator compares VREF with one of 16 taps of an rppd divider. In test mode the tester holds the pump off, forces 3.000 V on the output, and a successive-approximation controller searches the tap code, which is then fused.

```
 CLK ──┬──────────────────────────────┐
       │          EN, TEST ─►┌────────┴─────┐  CK1, CK2   ┌──────────────┐
       │                     │ skip_driver  ├────────────►│ pump (PGI x3)├──┬── VOUT
       │             ┌───────┤              │             └──────────────┘  │
       │      CMPCLK │       └───▲──────┬───┘                        ┌──────┴───┐
       │             ▼   OUTP,   │      │ DECIDE                     │ divider  │
       │      ┌────────────┐ OUTN│      │                 ┌───────┐  │ T0..T15  │
 VREF ─┼─────►│ comparator ├─────┘      │         TAP     │ tap_  │◄─┤          │
       │      │            │◄───────────┼─────────────────┤ sel.  │  └──────────┘
       │      └────────────┘            ▼                 └───▲───┘
       └─────── CTRLCLK ───────► trim_controller ─────────────┘ SEL[3:0]
          TRIM[3:0], TEST, RST_N ─►  (SystemVerilog)  ──► CODE[3:0], DONE
```

## Results

RESULTS

## Running it

You need the `signoff` command, which is the project's sign-off, together with ngspice 45, Verilator, Yosys and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item stands in signoff/pending.

Run every bench through the sign-off (the main job):

    make all && signoff run signoff/chargepump.toml

Pass the project's own tests (the valley finder and the trim bench's header):

    make test

The continuous integration script `.ci/run` builds the logic, runs `make test`, then `signoff run signoff/chargepump.toml` whole, and prints signoff/pending.

`make logic` builds the controller's d_cosim library with ngspice's vlnggen script and Verilator into build/logic/. Every closed-loop deck loads it, so run it before `signoff sim` or `signoff run`.

## Simulation cost

A transient of the whole macro (five blocks as transistors, the controller in d_cosim) costs about 2.4 CPU minutes per simulated microsecond. This was measured on the regulation deck at typical (schematic, 1.4 us in 3 min 22 s of one ngspice thread on this machine). The first whole-macro deck, 100 ns of the cosim deck with reltol=1e-4 and the time-step tolerance that ngspice lowers by default when XSPICE devices are present, cost 6.3 CPU minutes per microsecond. Setting reltol=1e-3 and xtrtol=7 brought the same 100 ns to 1.9 CPU minutes per microsecond, and these options are used for every bench.

CI_TIME

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V core supply |
| CLK | input | 100 MHz clock |
| VREF | input | 0.600 V reference |
| EN | input | runs the regulator |
| TEST | input | test mode: pump idle, controller clock running, overrides EN |
| RST_N | input | clears the search and DONE; a search starts when it rises with TEST high |
| TRIM[3:0] | input | fused code; SEL = TRIM XOR 1000, so blank fuses select the centre tap |
| CODE[3:0] | output | code to fuse, valid when DONE is high |
| DONE | output | search finished |
| VOUT | output | regulated 3.00 V |

## Trim procedure

1. Raise TEST and force 3.000 V on VOUT through at most 100 Ohm, with the load idle.
2. Once VOUT has settled, pulse RST_N low. The search starts at the first clock after RST_N rises and takes 64 clock cycles (640 ns).
3. When DONE is high, read CODE[3:0] and fuse it into TRIM[3:0].

The search returns the smallest code whose threshold is at or above 3.000 V (15 when none is), so the trimmed threshold lies 0 to 15 mV above 3.000 V. A new search needs a new RST_N pulse.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one block a file, hand-written SPICE; chargepump.spice connects them |
| logic/ | trim controller and its d_cosim wrapper |
| benches/ | ngspice decks, the shared harness and the trim bench template |
| scripts/ | valley finder, the closed-loop bench figures and the trim bench |
| tests/ | tests of the project's own measurements |
| signoff/ | configuration, the copy of the locked limits, and the pending list |
| doc/ | design review table and the notes on design failures |
