// Reset test of the SAR logic, for the RTL and for the gate-level netlist.

`timescale 1ns / 1ps

module sar_logic_reset_tb;

    localparam int OUTPUTS = 23;

    // en starts low without an edge, as in co-simulation, so the registers only clear on a clock edge.
    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       cmp = 1'b0;
    wire        sample, rst, clk_cmp, cmp_en, vcm_en, vcm_fast, done;
    wire  [7:0] d, dout;

    sar_logic dut (
        .clk(clk), .en(en), .cmp(cmp), .sample(sample), .rst(rst), .clk_cmp(clk_cmp),
        .cmp_en(cmp_en), .vcm_en(vcm_en), .vcm_fast(vcm_fast), .d(d), .dout(dout), .done(done)
    );

    wire  [OUTPUTS-1:0] outputs = {sample, rst, clk_cmp, cmp_en, vcm_en, vcm_fast, d, dout, done};
    logic [OUTPUTS-1:0] unknown = '0;
    logic               watching = 1'b0;
    logic [15:0]        pattern = 16'hace1;
    logic [31:0]        signature = '0;
    int                 done_pulses = 0;

    // CLOCK
    always #500 clk = ~clk;

    // COMPARATOR PATTERN
    // A maximal-length LFSR, stepped 3 ns after every falling clk edge
    always @(negedge clk) begin
        #3;
        pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        cmp = pattern[0];
    end

    // UNKNOWN OUTPUT BITS
    always @(outputs or watching)
        if (watching)
            for (int i = 0; i < OUTPUTS; i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;

    // OUTPUT SIGNATURE
    // Outputs sampled after every clock edge, so that the RTL and gate-level runs can be compared.
    always @(clk) begin
        #1;
        signature = {signature[30:0], signature[31]} ^ 32'(outputs);
    end

    always @(posedge done)
        done_pulses++;

    // STIMULUS
    initial begin
        @(clk);
        watching = 1'b1;

        #2700 en = 1'b1;
        #60000 en = 1'b0;
        #2550 en = 1'b1;
        #30000;

        if (unknown != '0)
            $display("unknown output bits %b (sample rst clk_cmp cmp_en vcm_en vcm_fast d dout done)",
                     unknown);
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $display("done_pulses = %0d", done_pulses);
        $display("output_signature = %08h", signature);
        $finish;
    end

endmodule
