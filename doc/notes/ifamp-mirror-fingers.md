# IF amplifier mirror ratios and finger width

Trimming the CMFB tail gave output common-mode offsets out of order with its width at tt (W 152 in 8 fingers gave -5 mV, W 154 in 14 fingers +13 mV and W 156 in 12 fingers +15 mV). Regrouping the output sources from 24 um to 8 um fingers at the same total width raised each branch by about 6%. The pfet_01v8 model carries a width dependence per finger, so a source whose fingers differ from those of the bias diode does not mirror in proportion to total width. Every pfet source now uses 8 um fingers like MBIAS (W 16, nf 2), and the CMFB tail, which sets the output common mode, is trimmed in width at a fixed finger count (W 148 in 19 fingers).
