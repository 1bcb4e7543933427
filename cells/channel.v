// ORIT channel as a blackbox for the digital flow, ports in the subcircuit's order
(* blackbox *)
module channel (
    inout  wire inp,
    inout  wire inn,
    inout  wire outp,
    inout  wire outn,
    inout  wire fbp,
    inout  wire fbn,
    inout  wire iref,
    input  wire en,
    input  wire clk,
    input  wire cal_en,
    input  wire code5,
    input  wire code4,
    input  wire code3,
    input  wire code2,
    input  wire code1,
    input  wire code0,
    input  wire trim4,
    input  wire trim3,
    input  wire trim2,
    input  wire trim1,
    input  wire trim0,
    output wire cmp,
    inout  wire vdd,
    inout  wire vss
);
endmodule
