.subckt serwell TX ANT RX MODE EN VDD VSS
XCORE TX ANT RX G_TXS G_RXS G_TXH G_RXH VRF VDNW VSS sw_core
XDRV MODE EN G_TXS G_RXS G_TXH G_RXH VDD VSS sw_driver
XBIAS VRF VDNW VDD VSS sw_bias
.ends serwell
