* serwell: the SPDT transmit/receive switch, 3.1 to 4.8 GHz, SKY130 (Serwell specification).
* Ports: TX ANT RX (RF, 50 ohm, DC-blocked inside), MODE (1: TX to ANT, 0: ANT to RX),
* EN (0: isolate), VDD (1.62 to 1.98 V), VSS (substrate and RF ground).
.subckt serwell TX ANT RX MODE EN VDD VSS
XCORE TX ANT RX G_TXS G_RXS G_TXH G_RXH VRF VDNW VSS sw_core
XDRV MODE EN G_TXS G_RXS G_TXH G_RXH VDD VSS sw_driver
XBIAS VRF VDNW VDD VSS sw_bias
.ends serwell
