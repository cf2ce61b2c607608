* Model bench supply and control
Vdd vdd 0 {vdd}
Vmode mode 0 {mode * vdd}
Ven en 0 {en * vdd}
