* Band code band_code on b0 to b3, each bit through 300 Ohm.
vb0 b0_drive 0 {vdd * (band_code - 2 * floor(band_code / 2))}
rb0 b0_drive b0 300
vb1 b1_drive 0 {vdd * (floor(band_code / 2) - 2 * floor(band_code / 4))}
rb1 b1_drive b1 300
vb2 b2_drive 0 {vdd * (floor(band_code / 4) - 2 * floor(band_code / 8))}
rb2 b2_drive b2 300
vb3 b3_drive 0 {vdd * floor(band_code / 8)}
rb3 b3_drive b3 300
