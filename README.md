# goplex-csa

goplex-csa is a one-channel charge readout IP for a GEM beam monitor in SKY130. A pseudo-differential charge-sensitive amplifier (main and replica, the replica's input loaded by a 10 pF on-chip MIM dummy) feeds a fully differential CR-RC² shaper with a 2-bit peaking trim, a differential peak detector and a continuous-time discriminator, biased by a beta multiplier. Both CSA input devices take their source current from a quiet rail (`vq`). A SystemVerilog controller on the 40 MHz readout clock sequences the peak detector while the clock and the chip's logic keep running.

```
 det_in --[Rs]--> main CSA ----sig--> +--------+ outp  +--------+ hold_p
  Cdet 10 pF        |                 | CR-RC² |-----> |  peak  |------->
 det_ref -------> replica CSA --ref-> | shaper |-----> |detector|------->
 (10 pF dummy)      |                 +--------+ outn  +--------+ hold_n
              rail (vq)                   |  trim[1:0]      ^ pd_hold, pd_rst
                                vth, vcm > disc --trig--> readout_ctrl (clk, rst_n)
              bias: beta multiplier, ib_*, ifb, ifb_fast
```

## Results

Every figure below was made by `.ci/run` on a clean clone of commit 81cee8f with an empty HOME, on 2026-12-22: `signoff run signoff/core.toml` ended in SIGNOFF PASS and `signoff run signoff/channel.toml` in SIGNOFF OPEN, with every row that it did not pass listed in `signoff/pending`. Each bench that holds the CSA pair simulated its extracted netlist (Magic, capacitance only, parallel fingers merged); `bias`, `rail`, `shaper`, `pdet`, `disc` and the standard cells are schematics with estimated wire loads, and `loop_csa` builds its one CSA from the schematic parts. "void" marks a run that its own operating-window check refused, whose printed figure is not judged. Power is a row at typical only, and the threshold spread and the mismatch run of the disturbance are taken over 20 fixed-seed samples at typical.

| figure | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| ENC (e rms) | 1177.5 | 1786.4 | 1474.7 | 1470.6 |
| peaking time (ns) | 48.78 | 52.82 | 47.70 | 52.48 |
| held-peak nonlinearity (%FS) | 0.153 | 0.164 | 0.136 | 0.114 |
| supply-step disturbance, rising / falling (fC) | 0.506 / 0.347 | 3.81 / 2.32 | 5.29 / 3.40 | 3.48 / 2.92 |
| `vq` excursion for the step, rising / falling (mV) | 5.53 / 5.47 | 5.62 / 5.53 | 6.31 / 5.33 | 5.49 / 5.49 |
| false triggers with the aggressor | 0 | 0 | 0 | 0 |
| largest aggressor excursion (fC) | 0.354 | 0.410 | 1.03 | 0.465 |
| `vq` / main input / replica input excursion with the aggressor (mV) | 11.8 / 3.11 / 3.08 | 8.95 / 2.19 / 1.98 | 13.1 / 4.65 / 4.87 | 8.87 / 2.29 / 1.98 |
| power (mW) | 3.959 | not run | not run | not run |
| held-peak gain, chain (mV/fC) | 9.773 | | | |
| events held, chain | 4 | 3 | 3 | 2 |
| short trigger held, from idle | 1 | 0 | 1 | 0 |
| short trigger held, after a pile-up (printed, no row) | 0 | 0 | 0 | 0 |
| pile-up flagged with its event's valid | 1 | 1 | 1 | 1 |
| event after a reset-time event held | 1 | 1 | 1 | 0 |
| overload: idle and holds back 2 µs after 1 pC | 1 | 1 | 1 | 1 |
| `vq` dip / replica excursion for 1 pC (mV) | 24.2 / 487 | 22.1 / 405 | 26.6 / 498 | 25.8 / 675 |
| CSA loop phase margin (deg) | 128.8 | 127.4 | 132.9 | 129.3 |
| shaper loop phase margin (deg) | 69.8 | 72.2 | 68.2 | 74.0 |
| shaper common-mode phase margin (deg) | 52.5 | 56.9 | 47.2 | 59.2 |
| peak detector phase margin (deg) | 49.9 | 50.6 | 49.0 | 49.3 |
| bias start-up, CSA current (µA) | 10.07 | 9.86 | 10.78 | 7.46 |
| rail: step charge on each input (fC) | 51.4 | 49.8 | 60.4 | 53.1 |
| rail: source current change for 100 mV (µA) | 11.7 | 9.8 | 16.2 | 8.5 |
| rail: vdda rejection at `vq`, 20 MHz (dB) | 37.8 | 38.9 | 35.3 | 39.6 |
| start-up settling, 1 µs / 100 µs ramp (µs) | 29.4 / 34.0 (void) | 15.1 / 26.8 (void) | 23.0 / 33.4 (void) | 10.5 / 21.5 (void) |

| mismatch figure at tt | value |
|---|---|
| discriminator threshold, sigma over 20 samples | 1.25 fC |
| supply-step disturbance over 20 samples | 0.22 to 1.39 fC |

The drawn core alone (`signoff/core.toml`, the same run): DRC clean in Magic's full rules and the kit's KLayout deck, LVS matched, and `core_disturbance` from `core_step` met at every corner. Its layout and figures are in `doc/layout.rst`.

The same run took 29.4 minutes on 8 cores and 179 CPU minutes in all, the installs and pytest included. The CPU time of each bench of the channel, summed over its corners and samples and taken from the times of its run folders, is:

| bench | runs | CPU minutes |
|---|---|---|
| `events` | 4 | 63.9 |
| `chain` | 4 | 37.1 |
| `supply_step` | 24 | 21.9 |
| `aggressor` | 4 | 20.3 |
| `threshold` | 20 | 12.8 |
| `startup` | 4 | 5.4 |
| `linearity` | 4 | 4.5 |
| `loop_pd` | 4 | 3.6 |
| `rail` | 4 | 2.2 |
| `loop_shaper` | 4 | 2.0 |
| `enc` | 4 | 2.0 |
| `peaking` | 4 | 1.8 |
| `loop_csa` | 4 | 0.2 |
| `power` | 1 | 0.1 |
| `block_bias` | 4 | 0.1 |

The core's `core_step` took 0.6 minutes over its four corners.

## Status

The whole channel is on transistors: `bias`, `rail`, `csa_pair` (with `csa`, `csa_bias` and `csa_dummy`), `shaper` (with `shaper_ota`, `shaper_bias`, `shaper_cr` and `shaper_rc`), `pdet` and `disc`, wired in `blocks/channel.spice`. The CSA pair is drawn (`layout/csa_pair.py`, described in `doc/layout.rst`) and passes DRC and LVS in `signoff/core.toml`, and every channel bench simulates its extracted netlist with capacitance, while the other blocks stay schematics with estimated wire loads. Every block has a bench of its own (`benches/block_*.sp`), and every transistor row of the specification has its bench. The controller runs in the `chain` and `events` benches through d_cosim under Icarus, behind sky130_fd_sc_hd buffers. Two faults are planted as `[[fault]]` entries: the bias start-up device removed (`signoff/channel.toml`) and one dummy row left out of the drawn array (`signoff/core.toml`). Every row that is not met at some corner, and every part not built yet (the model, the controller's cocotb bench and flow, the other two planted faults and the datasheet), is listed in `signoff/pending` with its reason, and the attempts on each missed row are in `doc/attempts.rst`. The design review is in `doc/design_review.rst`, the failures met on the way are in `doc/notes.rst`, and the block benches at the crossings of process against temperature, supply and the passives are in `doc/crossings.rst`.

## Tools

The project's sign-off is the `signoff` command installed on the machine, which this project needs but does not contain. `signoff run signoff/channel.toml` runs every bench at every corner of the locked limits (`signoff/channel.limits.toml`) and ends in a verdict line. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is listed in `signoff/pending`.

ngspice 45 with d_cosim and Icarus Verilog's `ivlng` library, Icarus Verilog, Python 3.11 with NumPy, pytest and gdstk, Magic and Netgen (which signoff runs for the drawn core's DRC, extraction and LVS), KLayout's Python module for the layout picture, and the sky130A kit under `$PDK_ROOT` (with sky130_fd_sc_hd) are also needed.

## Use

| command | what it does |
|---|---|
| `make` | compiles the controller and runs the whole channel with it at typical (`signoff sim signoff/channel.toml chain --corner tt`), printing the held peaks and the figures |
| `make test` | builds and extracts the layout, runs pytest, then `signoff run signoff/core.toml` and `signoff run signoff/channel.toml` whole, then prints `signoff/pending` |
| `make tables` | sweeps the gm/ID tables and the discriminator's delay table into `goplex/tables` |
| `make rtl` | compiles the controller and its d_cosim wrapper under Icarus |
| `make layout` | draws the CSA pair with gdstk into `build/layout/csa_pair.gds` (`layout/csa_pair.py`) |
| `make extract` | extracts the drawn pair through signoff and merges its parallel fingers (`layout/merge_fingers.py`) into the netlist that every channel bench simulates |
| `make crossings` | runs each block's bench at the crossings of process against temperature, supply and the passives and writes `doc/crossings_table.rst` |

CI runs `.ci/run`, which installs what it uses and calls `make test`.

## Benches

| bench | what it runs |
|---|---|
| `enc` | trim search, peak per fC from a 10 fC transient, `.noise` of `outp − outn`; `goplex.enc` integrates it |
| `peaking` | trim search; the chosen code and the margin to both limits |
| `linearity` | trim search, 2 to 100 fC through the channel with the detector driven as the controller drives it |
| `supply_step` | rejection of vdda at 20 MHz at `vq` and at each CSA input, then the rising and falling 100 mV steps with the detector armed |
| `aggressor` | 100 clock cycles at a 2 fC threshold with 16 clkinv_16 toggling on the shared package ground, and a 10 fC reference event that must fire |
| `threshold` | trip point of the discriminator at the shaper's baseline from a slow ramp of `vth`, in fC |
| `power` | idle current of vdda from a transient |
| `chain` | the channel's own trim search, then 2, 10, 50 and 100 fC at a 1 fC threshold with the controller |
| `events` | with the controller: a second pulse before the hold (pile-up), 2.5 fC at a 2 fC threshold, 100 fC with 10 fC during the detector's reset and the next 10 fC, then 1 pC |
| `rail` | the quiet rail with the bias block and the CSA pair: `vq`'s level, the charge that a 100 mV vdda step puts on each input through `vq`, the source current's dc change and the rejection at 20 MHz |
| `block_bias` | the bias block alone from a 1 µs supply ramp; its CSA current is the bias start-up row |
| `loop_csa`, `loop_shaper`, `loop_pd` | loop gain by Tian's method, each loop broken at a pin of the block's own parts |
| `startup` | 1 µs and 100 µs supply ramps from all nodes at zero, with the CSA start-up phases |
| `core_step` | the drawn CSA pair alone, extracted, with `vq` from its own source: the 100 mV supply steps (configuration `signoff/core.toml`) |
