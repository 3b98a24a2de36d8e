# Howvane

Howvane is a 4.8 GHz integer-N charge-pump PLL for the SkyWater SKY130 process at 1.8 V
(5 % either way, -40 to 125 C). It is hard IP for the transmit clock of a serial-link
transmitter. A 150 MHz reference is multiplied by 32. The first divider is a shunt-peaking
injection-locked divider by two (ILFD), after H. Wu and A. Hajimiri, "A 19GHz 0.5mW 0.35um CMOS
Frequency Divider with Shunt-Peaking Locking-Range Enhancement" (ISSCC 2001): the VCO drives the
gate of the divider's tail device, and a shunt coil with a series DC-block capacitor resonates the
tail node at 4.8 GHz. A 4-bit MIM bank trims the divider's free-running frequency.

```
 ref 150M -> PFD -up/dn-> CP -> LPF --vctrl--> VCO 4.8G -+-> CML buf -> outp/outn (100 fF/side)
              ^  slip                            band[2:0] +-> VCO buf -inj-> ILFD /2 (trim[3:0])
              |                                                                 | 2.4G
              +-- div 150M <-- TSPC /2 x4 <-- ILFD buf <------------------------+
                             (div8 300M tap)
```

| block | cell | file |
|---|---|---|
| constant-gm bias and pump reference | bias | analog/bias.spice |
| complementary LC VCO, 3-bit band bank, MOS varactor | vco_core, coil_vco | analog/vco_core.spice, analog/coil_vco.spice |
| VCO buffer and injection | vco_buf | analog/vco_buf.spice |
| shunt-peaking ILFD with 4-bit trim | ilfd_core, coil_ilfd, coil_shunt | analog/ilfd_core.spice, analog/coil_ilfd.spice, analog/coil_shunt.spice |
| ILFD buffer, sine to CMOS | ilfd_buf | analog/ilfd_buf.spice |
| TSPC divide-by-two, four in series | tspc_div2 | analog/tspc_div2.spice, analog/top/divider.spice |
| tri-state PFD with slip output | pfd | analog/pfd.spice |
| current-steering pump with dummy branch | cp | analog/cp.spice |
| passive second-order filter with preset | lpf | analog/lpf.spice |
| CML output buffer | cml_buf | analog/cml_buf.spice |
| the whole loop | pll_core | analog/top/pll.spice |

Every block is a hand-written SPICE subcircuit on the kit's devices, sized from the gm/ID and
delay tables in sizing/ (`make sizing` sweeps them again in ngspice).

## Results

RESULTS_TABLE

## Set-up

The project needs these tools, which the chip machine provides:

- `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off.
  SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- Python 3 with numpy, scipy, matplotlib and pytest (`.ci/run` installs them in build/venv).

Two commands cover normal use:

| command | what it does |
|---|---|
| `make` | runs the whole transistor loop at tt_27C_1v80 from preset codes and prints the results table |
| `make test` | the CI check: the measurement tests, the pending list, and `signoff run signoff/howvane.toml` whole |

Other targets: `make sizing` (gm/ID and delay tables), `make plots` (tuning curves and lock
transient into doc/plots), `make behavioural-loop` (the loop on behavioural stand-ins, not a
product figure).

## Status

This release holds the whole loop on first-cut transistors, locking at the typical corner. Every
row of the specification that is not met yet, and every part not built yet, stands in
signoff/pending with its reason and its best figure. CI prints that list on every run.

CPU_TABLE
