// Ophmix hard macro as a black box for the chip's netlist. Its ports are the macro's LEF
// pins, one bit each; the analog and supply pins are inout wires.
(* blackbox *)
module ophmix_core (
    // RF and LO
    inout  wire rf_in,
    inout  wire lo_p,
    inout  wire lo_n,

    // IF to the next stage
    inout  wire if_p,
    inout  wire if_n,

    // logic, 1.2 V
    input  wire ref_clk,
    input  wire enable,
    input  wire rst_n,
    input  wire count0,
    input  wire count1,
    input  wire count2,
    input  wire count3,
    input  wire gain_low,
    output wire ready,

    // supplies
    inout  wire vcc,
    inout  wire vdd,
    inout  wire gnd
);
endmodule
