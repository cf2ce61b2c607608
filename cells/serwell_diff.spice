.subckt serwell_diff TXP TXN ANTP ANTN RXP RXN MODE EN VDD VSS
XCORE TXP TXN ANTP ANTN RXP RXN G_TXS G_RXS G_TXH G_RXH VRF VDNW VSS sw_core_diff
XDRV MODE EN G_TXS G_RXS G_TXH G_RXH VDD VSS sw_driver
XBIAS VRF VDNW VDD VSS sw_bias
.ends serwell_diff
