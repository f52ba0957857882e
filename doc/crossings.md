# Crossings

The specification's seven corners pair each transistor corner with one passive corner, supply and temperature. A real die can combine them otherwise, so before the corners count as closed you run the block's benches once more, outside CI, at the crossings that the specification's ranges allow. `signoff/bgr_0v6_crossings.toml` includes the project's configuration and adds these 15 corners:

| crossing | transistors | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| `ss_cold_low_nom` | ss | 1.08 | -40 | nominal |
| `ss_cold_high_nom` | ss | 1.32 | -40 | nominal |
| `ss_cold_low_rlow` | ss | 1.08 | -40 | low |
| `ss_cold_high_rhigh` | ss | 1.32 | -40 | high |
| `ff_hot_low_nom` | ff | 1.08 | 125 | nominal |
| `ff_hot_low_rlow` | ff | 1.08 | 125 | low |
| `sf_hot_low_rhigh` | sf | 1.08 | 125 | high |
| `sf_hot_low_rlow` | sf | 1.08 | 125 | low |
| `ff_cold_low_rhigh` | ff | 1.08 | -40 | high |
| `ff_cold_high_rhigh` | ff | 1.32 | -40 | high |
| `ff_hot_high_rhigh` | ff | 1.32 | 125 | high |
| `ss_hot_low_rlow` | ss | 1.08 | 125 | low |
| `ss_hot_high_rlow` | ss | 1.32 | 125 | low |
| `sf_cold_low` | sf | 1.08 | -40 | nominal |
| `fs_hot_low` | fs | 1.08 | 125 | nominal |

The first four are slow and cold at both supplies, the next four fast or slow-PMOS and hot at the low supply, and the next five put high passives against fast transistors and low passives against slow ones at both temperature ends. The last two are the skewed corners at the other end of the temperature range.

## Running the study

Run every bench of the specification's rows at the crossings in their short CI form, on the schematic and without mismatch samples:

```
signoff sim signoff/bgr_0v6_crossings.toml op op_kit tc tc_kit line startup psrr stb stb_aux \
    --corner ss_cold_low_nom,ss_cold_high_nom,...,fs_hot_low --schematic --samples 0 -j 6 --out build/crossings
```

Each row keeps its own conditions at a crossing. The supply-current rows run at 1.32 V and at -40, 27 and 125 C, `settle` and `start` at -40 and 125 C, `pm_aux` at -40 and 27 C, and `tc` and `line` sweep temperature and supply themselves. The noise rows hold at tt only and are not run here. `build/crossings/spec/table.md` and `values.csv` then hold every figure.

## Results

The figures below are from that command with `-j 6` on commit 8538f16, run on this machine in 12 minutes on six cores. Each is the worst over the row's own conditions at that crossing.

| crossing | `tc` (ppm/C) | `tc_kit` (ppm/C) | `idd` (uA) | `idd_kit` (uA) | `line` (mV) | `psrr` (dB) | `pm` (deg) | `pm_aux` (deg) | `settle` (us) | `start` (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | at most 60 | at most 60 | at most 10 | at most 10 | at most 2 | at least 40 | at least 60 | at least 60 | at most 50 | at least 0.57 |
| `ss_cold_low_nom` | 55.17 | 51.91 | 6.102 | 7.857 | 0.239 | 51.57 | 67.27 | 76.28 | 39.06 | 0.5957 |
| `ss_cold_high_nom` | 53.17 | 50.80 | 6.102 | 7.857 | 0.239 | 66.97 | 67.04 | 76.16 | 33.04 | 0.5960 |
| `ss_cold_low_rlow` | 50.65 | 54.19 | 7.172 | 9.038 | 0.254 | 50.89 | 64.58 | 74.19 | 32.31 | 0.5963 |
| `ss_cold_high_rhigh` | 57.12 | 49.46 | 5.314 | 6.983 | 0.229 | 67.23 | 69.40 | 77.94 | 38.36 | 0.5955 |
| `ff_hot_low_nom` | 53.82 | 51.52 | 6.201 | 7.978 | 0.300 | 52.50 | 75.33 | 74.45 | 35.95 | 0.5957 |
| `ff_hot_low_rlow` | 49.20 | 53.86 | 7.275 | 9.186 | 0.316 | 51.91 | 72.97 | 72.22 | 29.57 | 0.5963 |
| `sf_hot_low_rhigh` | 55.96 | 56.86 | 5.336 | 7.020 | 0.271 | 53.42 | 77.01 | 77.96 | 46.56 | 0.5944 |
| `sf_hot_low_rlow` | 47.90 | **60.96** | 7.204 | 9.115 | 0.301 | 52.33 | 72.60 | 74.12 | 32.23 | 0.5954 |
| `ff_cold_low_rhigh` | 57.63 | 50.17 | 5.407 | 7.090 | 0.029 | 64.59 | 69.38 | 76.35 | 42.58 | 0.5953 |
| `ff_cold_high_rhigh` | 54.92 | 51.28 | 5.407 | 7.090 | 0.029 | 73.96 | 69.32 | 76.20 | 35.50 | 0.5956 |
| `ff_hot_high_rhigh` | 54.92 | 51.34 | 5.407 | 7.090 | 0.289 | 63.32 | 77.57 | 76.20 | 35.50 | 0.5956 |
| `ss_hot_low_rlow` | 50.65 | 54.27 | 7.172 | 9.038 | 0.331 | 51.75 | 73.07 | 74.19 | 32.31 | 0.5963 |
| `ss_hot_high_rlow` | 48.36 | 53.23 | 7.172 | 9.038 | 0.331 | 62.29 | 72.81 | 74.05 | 27.63 | 0.5966 |
| `sf_cold_low` | 52.44 | 58.29 | 6.130 | 7.908 | 0.481 | **39.88** | 67.61 | 76.20 | 39.11 | 0.5948 |
| `fs_hot_low` | 55.71 | 47.83 | 6.167 | 7.918 | 0.400 | 50.85 | 78.22 | 74.70 | 34.58 | 0.5961 |

The block starts and settles at every crossing, and every loop keeps more than 64 deg. Two figures miss their rows:

- `tc_kit` reads 60.96 ppm/C at `sf_hot_low_rlow`. The 34-point form of the bench (5 C apart, with optran in 0.1 us steps as at commit 2ad968e) reads 61.16 ppm/C there, 0.20 ppm/C higher, and 57.04 and 54.48 ppm/C at `sf_hot_low_rhigh` and `ss_cold_low_rlow` (`signoff sim` of `tc` and `tc_kit` at those three crossings with the step of `benches/tc.sp` set to 5 for that run only).
- `psrr` reads 39.88 dB at `sf_cold_low`, where the main amplifier's output-side input device is short of room at -40 C and 1.08 V.

Giarb now solves the core at every transistor corner with every passive corner, with the pnp tile's access resistance, and the sizing of 14b9326 was run at these crossings again (doc/sizing.md, section Temperature coefficient). Neither crossing is mended: `tc_kit` reads 63.54 ppm/C at `sf_hot_low_rlow` and `psrr` 39.97 dB at `sf_cold_low` there, on the emitted netlist with the access resistors. Both stand in `signoff/pending` with their figures and attempts (`giarb:miss:tc_kit_sf_hot_rlow` and `giarb:miss:psrr_sf_cold`). When a mend lands, add its crossing as a `[[corner]]` of `signoff/bgr_0v6.toml`, so that CI repeats it.

The `tc` and `tc_kit` figures come from the short form of the bench, whose 12 temperatures can only read low against a finer grid (doc/ci.md).
