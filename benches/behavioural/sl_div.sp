* divider stand-in
.subckt sl_div VDD VSS CK RST SYNC REFB N0 N1 N2 N3 N4 DIV
* the counter runs inside the logic's co-simulation, reached through global nets
Rck CK sl_div_ck 1
Rrefb REFB sl_div_refb 1
Rdiv sl_div_out DIV 500
Rhold DIV VSS 1meg
.ends sl_div
