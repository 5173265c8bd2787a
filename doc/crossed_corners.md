# Crossed corners

The five locked corners pair slow transistors with slow passives and cold, and fast with fast and hot. The supply and temperature ranges allow other pairings, so each block's shortest bench was also run at the crossings below. They are defined in `sim/crossings/corners.toml` and run by `make crossings`, outside CI. ss at -40 C with 1.08 V and 3.0 V is the locked slow_cold, and sf at -40 C with 1.08 V and 3.6 V is the locked split_cold. Both are repeated here so that the table is complete.

| Crossing | MOS | Passives | Temperature | vdd12 | vdd33 |
|---|---|---|---|---|---|
| slow_cold | ss | wcs | -40 C | 1.08 V | 3.0 V |
| split_cold | sf | typ | -40 C | 1.08 V | 3.6 V |
| fast_hot_low | ff | bcs | 85 C | 1.08 V | 3.0 V |
| fast_hot_split | ff | bcs | 85 C | 1.08 V | 3.6 V |
| slow_mos_fast_passives | ss | bcs | -40 C | 1.08 V | 3.0 V |
| fast_mos_slow_passives | ff | wcs | 85 C | 1.32 V | 3.6 V |
| sf_cold_split_low | sf | typ | -40 C | 1.32 V | 3.0 V |
| fs_hot_split_high | fs | typ | 85 C | 1.08 V | 3.6 V |
| fs_hot_split_low | fs | typ | 85 C | 1.32 V | 3.0 V |

## Results

The bias is judged by the `startup` bench (start-up time, which includes the enable level shifter on the release), the reference and output buffers by the `stability` bench, and the core by the `carry` bench without mismatch on its extracted layout. The buffers and the bias are schematic, and the reference buffer's load is the extracted core. Every figure below is from `make crossings` on the final design of this revision (runs in `build/crossings/`), and every one is met.

| Crossing | bias start-up (us) | refbuf margin (deg) | outbuf margin (deg) | outbuf gain at 0.2 V (dB) | outbuf gain at 0.8 V (dB) | core carry error (LSB) |
|---|---|---|---|---|---|---|
| limit | at most 1 | at least 60 | at least 60 | at least 70 | at least 70 | at most 0.15 |
| slow_cold | 0.192 | 71.3 | 70.3 | 87.3 | 92.1 | 0.104 |
| split_cold | 0.173 | 70.2 | 69.4 | 86.8 | 93.3 | 0.015 |
| fast_hot_low | 0.179 | 65.8 | 63.3 | 74.4 | 86.2 | 0.114 |
| fast_hot_split | 0.176 | 66.4 | 65.0 | 73.8 | 86.7 | 0.114 |
| slow_mos_fast_passives | 0.179 | 68.1 | 64.6 | 86.6 | 92.6 | 0.115 |
| fast_mos_slow_passives | 0.188 | 69.4 | 70.7 | 79.1 | 89.9 | 0.105 |
| sf_cold_split_low | 0.180 | 69.3 | 67.2 | 87.3 | 92.9 | 0.015 |
| fs_hot_split_high | 0.184 | 68.7 | 68.6 | 78.7 | 90.0 | 0.016 |
| fs_hot_split_low | 0.189 | 68.1 | 66.9 | 79.3 | 89.6 | 0.016 |

The worst output buffer figures sit at ff and 85 C, and the worst carry errors at the bcs and wcs capacitor corners, where the fixed wiring on va1 no longer scales with the MIM units.

## What failed

Before the output buffer was mended, its loop gain at 1 kHz with the input at 0.2 V was 59.5 dB at fast_hot_low, against 58.3 dB at the locked fast_hot, because its nmos cascodes and output nmos left saturation (development runs on the schematic, described in `doc/failures/outbuf.md`). The fix was made at the cause and is held at every locked corner by the rows `outbuf_gain_low`, `outbuf_gain_high` and `line_error_all_corners`. Nothing else failed at a crossing.
