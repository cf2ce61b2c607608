* SUPPLY AND MODE
* mode is set by the including deck, 1 for TX and 0 for RX
Vdd vdd 0 {vdd}
Vmode mode 0 {mode*vdd}
Ven en 0 {vdd}
