// Co-simulation top of sar_logic, with rst inverted across the bridge to ngspice.

`timescale 1ns / 1ps

module sar_logic_cosim (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic       sample,
    output logic       rst_b,     // inverted back in ngspice
    output logic       clk_cmp,
    output logic       cmp_en,
    output logic       vcm_en,
    output logic       vcm_fast,
    output logic [7:0] d,
    output logic [7:0] dout,
    output logic       done
);

    // d_cosim holds every output low until its first time step, so ngspice's operating
    // point sees these levels. Low is the sleep level of every output but rst, and an
    // inverted rst then holds top, ref and top_lsb at the operating point as in sleep.
    logic rst;

    assign rst_b = ~rst;

    sar_logic logic_core (.clk, .en, .cmp, .sample, .rst, .clk_cmp, .cmp_en, .vcm_en, .vcm_fast, .d, .dout, .done);

endmodule
