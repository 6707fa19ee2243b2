# Trim DAC DNL under mismatch

## What failed

With units of nfet_01v8 W 1 um, L 12 um, ten mismatch samples of benches/trim_dac.sp at tt gave a worst DNL of 0.05 to 0.36 LSB (mean 0.20 LSB), so some samples exceed 0.25 LSB. On the nominal schematic DNL is below 0.01 LSB.

## Cause

The worst step is the major carry (127 to 128), where the error is the sum of the 255 unit errors, about 16 unit sigmas. A unit of 12 um2 has about 1.2% current sigma.

## Fix and status

The units were enlarged to W 1.4 um, L 16.8 um (same W/L, twice the area). With the final reference (the note "Trim DAC reference settling"), ten samples at tt gave a worst DNL of 0.05 to 0.34 LSB (mean 0.17 LSB), and one sample of ten exceeds 0.25 LSB. Ten samples are too few to show the factor of 1.4 that the area should give. Meeting 0.25 LSB at three sigma would take about four times the present area or thermometer-coded upper bits, which we have not done, so this item stays open.

## Runs

- benches/trim_dac.sp, tt, schematic, 10 mismatch samples, for both unit sizes.
