# ikawaketherm

ikawaketherm is a temperature-to-frequency converter hard macro on SKY130 for a wearable body-temperature patch. A PTAT current from a ΔVBE loop charges the timing capacitors of two relaxation oscillators with voltage averaging feedback (VAF). OSC-PTAT ramps against a fraction of the bench reference, so its frequency follows the PTAT current. OSC-CON ramps against the same current in a resistor, so its frequency does not follow temperature. A SystemVerilog controller counts both edges of OSC-PTAT over a fixed number of OSC-CON periods, and the code is 2·N·f_ptat/f_con. The chip wakes the macro for each reading and holds it powered down in between.

```
            VREF (1.2 V bench reference)
              |
        +-----------+   vtgt   +----------------------------+
        | divider   |--------->| osc_ptat                   |--CLK_PTAT--+
        +-----------+          |  vaf_ota + osc_core        |            |
 +----------+  ICHG_P (I) ---->|                            |      +-----------+
 | ptat_gen |                  +----------------------------+      | tfc_ctrl  |--> code[13:0], done, err
 |  1:8 PNP |  ICHG_C (0.8 I)  +----------------------------+      |           |<-- start, clk, rst_n,
 |  R0      |  IREF_C (I) ---->| osc_con                    |--CLK_CON-->|     |    timeout_cycles[19:0]
 +----------+                  |  R_C = 9 R0, vaf_ota,      |      +-----------+
      ^  IB_P, IB_C (biases)   |  osc_core                  |            |
      |                        +----------------------------+            |
      +------------------------------------------- PD <------------------+
```

## Results

<!-- results: begin -->
<!-- results: end -->

## Use

```
make typ     # set up, then run the whole converter at 27 °C and 1.8 V and print its figures
make test    # set up, run the Python tests and the whole sign-off
```

`make wake CORNER=ss TEMP=0` measures wake-up at one corner and temperature.

Tools that must be on the machine: ngspice 45, Icarus Verilog, GNU make, Python 3 with venv, and `signoff`, the project's sign-off. `make` installs the Python packages (numpy, scipy, matplotlib, pytest) into `.venv`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | analog blocks, one SPICE subcircuit a file |
| rtl/ | conversion controller (SystemVerilog) |
| bench/ | ngspice benches and the controller's cosimulation wrapper |
| tools/ | measurement scripts run after the benches |
| tests/ | pytest tests of the measurement code, their cases and planted faults |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, performance figures and notes on design failures |
