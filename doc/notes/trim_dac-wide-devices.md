# Trim DAC diode and fixed group as wide devices

## What failed

To keep the extracted netlist short, the 250-unit diode and the 128-unit fixed group were redrawn as wide devices at the unit length (ten of W 35 um and eight of W 22.4 um, the same total width as the units). On the schematic at tt the LSB fell from 0.499 to 0.395 mV and the null moved from code 63.5 to 45.5, outside 60 to 68.

## Cause

At L 16.8 um and the unit's bias, a device of W 7 um or more carries about 23% more current per um than the 1.4 um unit (0.368 against 0.298 uA/um in a DC sweep at tt). The wide diode therefore gives each unit less current, and the wide fixed group outweighs 128 units.

## Fix

The wide devices are sized for the current of the units they replace at tt: the diode is ten devices of W 28.35 um (283.5 um for 250 units) and the fixed group eight of W 17.7 um. On the schematic at tt the LSB is then 0.493 mV, the DNL 0.0025 LSB and the null at code 63.45.

The width effect is not the same at every corner, so the null moves with the corner:

| corner | LSB (mV) | DNL (LSB) | zero code |
|---|---|---|---|
| tt | 0.493 | 0.0025 | 63.45 |
| ss_cold | 0.489 | 0.0027 | 57.3 |
| ff_cold | 0.436 | 0.0032 | 66.4 |

The finger version had the null at 63.5 at every corner and an LSB of 0.546 mV at ss_cold and 0.420 mV at ff_cold. The Vsw units move with the LSB, so their ratio holds. The null at ss_cold is outside 60 to 68. It only shifts the middle of the search range, which still spans more than 25 mV on either side. Narrower fixed devices (2.8 um) would roughly halve the spread at the cost of 56 more devices.

## Runs

- `signoff sim signoff/trim_dac.toml trim_dac --corner CORNER --schematic`, schematic, for the table.
- `signoff run signoff/trim_dac.toml`, extracted layout: LSB 0.506, 0.501 and 0.450 mV, DNL 0.0025, 0.0026 and 0.0031 LSB, zero code 63.5, 57.4 and 66.4 at tt, ss_cold and ff_cold.
- A DC sweep of single nfet_01v8 devices of W 1.4 to 35 um at L 16.8 um, Vgs 0.75 V, Vds 0.3 V, tt (scratch deck).
