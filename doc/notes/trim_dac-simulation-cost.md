# Trim DAC made the channel slow to simulate

The first whole-channel run (channel bench, tt, 10 uA, schematic) took 11.7 CPU minutes for 5.9 us, against a plan of under 5. The trim DAC held 507 of the channel's roughly 750 MOSFETs, one instance for every unit of its 250-unit diode, its 255 weighted units and its 128 fixed units.

## Fix

The units are now fingers of shared devices, up to eight to a device (nf = 8, W = 11.2 um, L = 16.8 um). A finger keeps the 1.4 um unit width, so narrow-width effects scale with the weight, and a device keeps the area of the units it replaces, so its mismatch is that of their sum. The DAC has 121 MOSFETs.

A first try with plain wide devices (W = 11.2 um, no fingers) gave a DNL of 0.60 LSB in the trim_dac bench at tt, because the 1.4 um bits lose more to the width offset than the wide ones. With fingers the bench gives an LSB of 0.499 mV, a DNL of 0.0015 LSB and the null at code 63.5, as the unit-by-unit netlist did.

## Drawn layout

Magic returns every finger as a device, so the drawn DAC keeps one device for each unit whose matching matters (255 bit units, 80 Vsw units and the half-LSB unit). The diode and the fixed group, which only set the scale and the null, are ten and eight wide devices (the note "Trim DAC diode and fixed group as wide devices"). The first extracted netlist (`signoff extract signoff/trim_dac.toml trim_dac`) has 525 devices and no m: 510 nfet_01v8, 14 pfet_01v8 and the cascode bias resistor. Of the nfets, 106 are the dummy ring, 336 the matched units, 18 the wide devices and 50 the switches, inverters and cascodes. The schematic lists the same array devices (505 instances in all), and its wide switches and cascodes are drawn as fingers of at most 10 um.
