* Model bench circuit
Vdd vdd 0 {vdd}
Vmode mode 0 {mode * vdd}
Ven en 0 {en * vdd}
Xdut tx ant rx mode en vdd 0 serwell

* PORTS
V1 tx 0 dc 0 ac 1 portnum 1 z0 50
V2 ant 0 dc 0 ac 1 portnum 2 z0 50
V3 rx 0 dc 0 ac 1 portnum 3 z0 50
