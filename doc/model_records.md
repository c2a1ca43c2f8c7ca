# Records from the model

These figures come from the Verilog-A model (model/aaf.va) with its parameters taken from the block
decks at tt, 3.3 V and 27 C, in make model-records of cc5b8ae. They are written by `scripts/model_records.py` from that run.

## HD3 against input amplitude

Third harmonic of a 2 MHz differential input, in dBc, for the input's differential peak-to-peak
amplitude.

| band | 50 mVpp | 100 mVpp | 200 mVpp | 400 mVpp | 600 mVpp | 800 mVpp |
|---|---|---|---|---|---|---|
| 7.5 MHz | -84.33 | -72.22 | -60.19 | -48.25 | -41.40 | -36.66 |
| 8.0 MHz | -84.34 | -72.24 | -60.21 | -48.27 | -41.41 | -36.66 |
| 8.5 MHz | -84.39 | -72.29 | -60.26 | -48.32 | -41.46 | -36.70 |

At the hd3 bench's own point (200 mVpp, 8.5 MHz selected) the same run gives -71.9 dBc
on the transistors against -60.3 dBc from the model, so the model reads
11.6 dB high there. Its third-order terms are a static fit of one
unit's output current against its differential input and output, with the common mode held at
vcm, and they give more distortion than the whole ladder shows. The two were compared at this
point only. The HD3 figures of the specification's rows come from the transistors.

![HD3 against amplitude, from the model](hd3.png)

## Response and group delay

| band | cut-off | group delay at dc | greatest group delay below the cut-off |
|---|---|---|---|
| 7.5 MHz | 7.309 MHz | 84.0 ns | 140.4 ns |
| 8.0 MHz | 7.792 MHz | 78.9 ns | 131.8 ns |
| 8.5 MHz | 8.275 MHz | 74.3 ns | 124.3 ns |

The whole response with its group delay, 10 kHz to 100 MHz at 400 points a decade, is in
records_response.csv of the run folder, which is not committed.
