// Gate driver decode, with both shunt arms on while EN is low.
module sw_driver (
    input  wire MODE,
    input  wire EN,
    output wire G_TXS,
    output wire G_RXS,
    output wire G_TXH,
    output wire G_RXH
);
    assign G_TXS = EN & MODE;
    assign G_RXS = EN & ~MODE;
    assign G_TXH = ~G_TXS;
    assign G_RXH = ~G_RXS;
endmodule
