# Skew probe

The cross-coupled core of us_lsup_x1 only switches when its thick pull-down sinks more current than the thick load that holds the node high. The load is a PMOS, so the worst process section for this contention has slow NMOS and fast PMOS. ss_skew as first planned used the kit's `mos_ss` section, which slows both. We compared it with the kit's `mos_sf` section (slow NMOS, fast PMOS) of `cornerMOShv.lib` on the two thick devices alone, at the starting sizes of us_lsup_x1.

## Set-up

The deck is `benches/skew_probe.sp`. It takes a DC operating point at -40, 25 and 125 C and prints the pull-down current over the load current for each section.

| Device | Model | W/L (um) | Gate | Source and bulk | Drain |
| --- | --- | --- | --- | --- | --- |
| pull-down | sg13_hv_nmos | 1.0/0.45 | VDD = 1.08 V | VSS | 1.8 V |
| load | sg13_hv_pmos | 0.3/0.45 | 0 V | VDDH = 3.6 V | 1.8 V |

The load's gate is at 0 V because at the start of a transition the opposite node is still low, so the load is fully on. The drains are held at mid-rail by voltage sources, whose currents are the figures.

The kit's sections set global parameters, so two sections cannot be loaded side by side at top level. Each section is therefore loaded inside its own subcircuit, which keeps its parameters and models local.

## Command

Run from the repository root (ngspice-45, `PDK_ROOT=/opt/pdk`):

```sh
repo=$PWD
run=$(mktemp -d)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
cd "$run" && PDK=ihp-sg13g2 ngspice -b "$repo/benches/skew_probe.sp"
```

The deck sets `num_threads=1`. The run takes about 0.1 s.

## Results

| Section | Temperature (C) | Pull-down (uA) | Load (uA) | Ratio |
| --- | --- | --- | --- | --- |
| mos_ss | -40 | 32.86 | 68.59 | 0.479 |
| mos_ss | 25 | 27.26 | 59.11 | 0.461 |
| mos_ss | 125 | 23.05 | 47.27 | 0.488 |
| mos_sf | -40 | 39.43 | 93.88 | 0.420 |
| mos_sf | 25 | 32.43 | 80.02 | 0.405 |
| mos_sf | 125 | 26.89 | 62.61 | 0.429 |

## Cross-checks

- We ran each section alone in a deck of its own, with the `.lib` line at top level and the same two devices. The currents were equal to those above in every printed digit, so the subcircuits do not mix the sections.
- The `mos_ss` currents at 125 C (23.0 and 47.3 uA) agree with the 23 and 47 uA of review finding R2, which came from the reviewers' own runs.
- A DC sweep of each drain from 0 to 3.6 V in 0.3 V steps at `mos_tt` and 25 C gave 38.2 uA (pull-down) and 73.2 uA (load) at 1.8 V. The operating point of the same deck with `mos_tt` in place of `mos_sf` gave 38.17 and 73.19 uA. In the sweep the pull-down current is zero with its drain at 0 V, reaches 27.5 uA at 0.3 V and then rises slowly to 46.0 uA at 3.6 V. The load current is 84.2 uA with its drain at 0 V and falls to zero at 3.6 V. Both are the curves of correctly connected devices.

## Conclusion

- `mos_sf` lowers the ratio by 12% at every temperature (0.877 to 0.881 times the `mos_ss` ratio). The lowest ratio falls from 0.461 to 0.405.
- The lowest ratio is at 25 C in both sections, not at either end of the range, so the sizing sweep must keep the middle temperature.
- At the starting sizes both sections are far below the limit of 2. Reaching 2 at 25 C needs about 4.3 times the pull-down current with `mos_ss` and 4.9 times with `mos_sf`, so `mos_sf` asks for about 14% more pull-down strength.
- The kit's `mos_sf` is a milder skew than the slowest NMOS with the fastest PMOS. Its pull-down current lies between those of `mos_ss` and `mos_tt` (32.4 uA against 27.3 and 38.2 uA at 25 C), and its load current is below that of `mos_ff` (80.0 against 86.2 uA at 25 C, from the deck with `mos_ff` in place of `mos_sf`). Pairing the `mos_ss` pull-down with the `mos_ff` load would give 0.316 at 25 C. That pairing is not a kit section, and ss_skew uses `mos_sf` as the kit defines it.
