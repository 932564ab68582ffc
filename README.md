# goplex-csa

goplex-csa is a one-channel charge readout IP for a GEM beam monitor in SKY130. A pseudo-differential charge-sensitive amplifier (main and replica, the replica's input loaded by a 10 pF on-chip MIM dummy) feeds a fully differential CR-RC² shaper with a 2-bit peaking trim, a differential peak detector and a continuous-time discriminator, biased by a beta multiplier. A SystemVerilog controller on the 40 MHz readout clock sequences the peak detector while the clock and the chip's logic keep running.

```
 det_in --[Rs]--> main CSA ----sig--> +--------+ outp  +--------+ hold_p
  Cdet 10 pF                          | CR-RC² |-----> |  peak  |------->
 det_ref -------> replica CSA --ref-> | shaper |-----> |detector|------->
 (10 pF dummy)                        +--------+ outn  +--------+ hold_n
                                          |              ^ pd_hold, pd_rst
                               vth, vcm > disc --trig--> readout_ctrl (clk, rst_n)
```

## Status

This is the start of the build. The controller RTL (`rtl/readout_ctrl.sv`), the ENC extraction, raw-file reader and gm/ID table sweep (`goplex/`) with their tests, and a first cut of the discriminator (`blocks/disc.spice`, typical corner only) are in place. The CSA pair, shaper, peak detector and bias are not built, so no row of the specification has a figure yet. Every row and every part not yet built is listed in `signoff/pending`, which `make test` prints.

## Results

No figure has been produced yet. The table of results will name, for each figure, the `signoff` run that made it.

## Tools

The project's sign-off is the `signoff` command installed on the machine, which this project needs but does not contain. `signoff run signoff/channel.toml` runs every bench at every corner of the locked limits (`signoff/channel.limits.toml`) and ends in a verdict line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is listed in `signoff/pending`.

ngspice 45, Icarus Verilog, Yosys, Python 3 with NumPy and pytest, and the sky130A kit under `$PDK_ROOT` are also needed.

## Use

| command | what it does |
|---|---|
| `make test` | pytest, then `signoff run signoff/channel.toml` whole, then prints `signoff/pending` |
| `make tables` | sweeps gm/ID tables of the kit's MOSFETs into `goplex/tables` |
| `make rtl` | compiles the controller under Icarus |

CI runs `.ci/run`, which installs its Python packages and calls `make test`.
