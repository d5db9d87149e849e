# Sweeps outside CI

This page is made by doc/sweeps.py from the runs of `make crossings` and `make mismatch` on commit 641b52d, in build/sweeps. Every figure is from ngspice.

## Mismatch

The amplifier rows ran on the merged extraction of the drawn core with gain_bias as a schematic, one fixed-seed mismatch draw a sample. Sigma is the sample standard deviation, and the worst offset is the sample of largest magnitude.

| Figure | Corner | Samples | Mean | Sigma | Worst | Unit | Limit | Failed runs | Run |
|---|---|---|---|---|---|---|---|---|---|
| vos_mv | tt | 300 | 0.01283 | 0.4579 | 1.218 | mV | sigma at most 2 | 0 | make mismatch: signoff sim sweeps/mismatch.toml offset cmrr --corner tt --samples 300 |
| cmrr_db | tt | 300 | 102.6 | 9.151 | 89.27 | dB | every sample at least 70 | 0 | make mismatch: signoff sim sweeps/mismatch.toml offset cmrr --corner tt --samples 300 |
| vos_mv | ff_cold | 30 | -0.06066 | 0.4967 | -1.005 | mV | sigma at most 2 | 0 | make mismatch: signoff sim sweeps/mismatch.toml offset cmrr --corner ss_hot,ff_cold --samples 30 |
| vos_mv | ss_hot | 30 | -0.05557 | 0.4532 | -0.9604 | mV | sigma at most 2 | 0 | make mismatch: signoff sim sweeps/mismatch.toml offset cmrr --corner ss_hot,ff_cold --samples 30 |
| cmrr_db | ff_cold | 30 | 102.4 | 9.036 | 91.67 | dB | every sample at least 70 | 0 | make mismatch: signoff sim sweeps/mismatch.toml offset cmrr --corner ss_hot,ff_cold --samples 30 |
| cmrr_db | ss_hot | 30 | 101.9 | 8.795 | 91.36 | dB | every sample at least 70 | 0 | make mismatch: signoff sim sweeps/mismatch.toml offset cmrr --corner ss_hot,ff_cold --samples 30 |
| min_step_db | tt | 30 | 0.259 | 0.001302 | 0.2558 | dB | every sample at least 0.01 | 0 | make mismatch: signoff sim sweeps/mismatch.toml gain --corner tt --samples 30 |

## Crossed corners

`make crossings` runs `signoff sim sweeps/crossings.toml` with the block benches and the gain, loop and power-up benches on the schematics at eight corners that the locked set leaves out: ss at 3.6 V and -40 C, ff at 3.0 V and 125 C, sf and fs at 3.0 V and 125 C and at 3.6 V and -40 C, tt at 3.0 V and 125 C with the passives and bipolars at bcs, and ff at 3.6 V and -40 C with them at wcs. The table is the run's own.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Overdrive of gm_fb's triode halves, so the low half stays in triode at full swing | at least 0.4 | 0.48244 | V | ff_cold_high_wcs | 0.48244 | 0.66843 | met on the schematic |
| Change of gm_fb's transconductance at +/-0.4 V differential output | at most 3 | 0.29969 | % | ff_cold_high_wcs | 0.10312 | 0.29969 | met on the schematic |
| Smallest Vds - Vdsat of gm_fb's saturated devices over the swing | at least 0.1 | 0.35323 | V | fs_hot_low | 0.35323 | 0.63949 | met on the schematic |
| Vds - Vdsat of an NMOS sink under a cascode biased by VCN | at least 0.15 | 0.20777 | V | ff_cold_high_wcs | 0.20777 | 0.33452 | met on the schematic |
| Vds - Vdsat of a PMOS source under a cascode biased by VCP | at least 0.15 | 0.22866 | V | ff_cold_high_wcs | 0.22866 | 0.29709 | met on the schematic |
| Output common-mode change over +/-0.4 V of differential output; it bends gm_fb into HD3 | at most 1.5 | 0.58692 | mV | fs_hot_low | 0.2737 | 0.58692 | met on the schematic |
| Smallest Vds - Vdsat in rt_stage over the output swing | at least 0.15 | 0.21686 | V | ff_cold_high_wcs | 0.21686 | 0.28545 | met on the schematic |
| Common-mode loop margin of rt_stage and cmfb with ideal surroundings | at least 60 | 71.357 | deg | ff_hot_low | 71.357 | 73.017 | met on the schematic |
| gain_top | at least 38 | 39.778 | dB | ff_hot_low | 39.778 | 42.057 | met on the schematic |
| gain_span | at least 16 | 20.48 | dB | ss_cold_high | 20.48 | 20.985 | met on the schematic |
| gain_monotonic | at least 0.01 | 0.25806 | dB | ss_cold_high | 0.25806 | 0.26213 | met on the schematic |
| bandwidth | at least 10 | 31.315 | kHz | fs_hot_low | 31.315 | 43.361 | met on the schematic |
| pm_diff | at least 45 | 89.937 | deg | tt_hot_low_bcs | 89.937 | 89.951 | met on the schematic |
| pm_cm | at least 45 | 72.435 | deg | ff_hot_low | 72.435 | 74.053 | met on the schematic |
| powerup | at most 1000 | 90.68 | us | fs_hot_low | 73.81 | 90.68 | met on the schematic |
