# dor8_1 noise margin at three corners

The deck `dor8_1_margin_corners.sp` was run once per corner with ngspice 45 on 2026-12-19, on the schematic of `dor8_1` without layout parasitics and with the first sizing of `cells/dor8_1/sizing.toml`.
A0 discharges the dynamic node and the foot in the first evaluation, and all eight inputs then sit at 0.15 V through the second evaluation and the measured third one (5 ns to 6 ns).
The threshold is the point where the output of the inverter alone equals its input in a DC sweep, and Z counts as low while it stays below 10% of VDD (it stayed below 0.5 mV at every corner).

| corner | VDD (V) | temperature (C) | inverter threshold (mV) | lowest dynamic node (mV) | margin (mV) | Z stayed low |
|---|---|---|---|---|---|---|
| tt (mos_tt) | 1.20 | 25 | 621.4 | 1199.9 | 578.6 | yes |
| ss (mos_ss) | 1.08 | 125 | 560.9 | 1079.7 | 518.8 | yes |
| ff_hot (mos_ff) | 1.32 | 125 | 691.5 | 1316.7 | 625.2 | yes |

The runs were made from a folder holding a copy of the kit's `.spiceinit`, for each corner `c` of tt, ss and ff_hot:

    sed -e '/^\* tt$/,/^$/s/^\./*./' -e "/^\* $c\$/,/^\$/s/^\*\././" dor8_1_margin_corners.sp > $c.sp
    PDK_ROOT=/opt/pdk PDK=ihp-sg13g2 ngspice -b $c.sp
