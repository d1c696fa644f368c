// Sequencer and successive-approximation register of the KOLSAR converter.

`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,       // 1 = trial level above the input
    output logic       sample,
    output logic       rst,
    output logic       clk_cmp,
    output logic       cmp_en,
    output logic       vcm_en,
    output logic       vcm_fast,
    output logic [7:0] d,
    output logic [7:0] dout,
    output logic       done
);

    // Cycles 10 to 15 occur only after a wake-up and lengthen the first tracking phase.
    localparam logic [3:0] WAKE_CYCLE = 4'd10;

    logic [1:0] enable_sync;
    logic       awake;
    logic [3:0] cycle;
    logic [3:0] cycle_next;
    logic       tracking;
    logic       opened;
    logic       sampled;
    logic [7:0] code;
    logic [7:0] result;
    logic       result_valid;

    // ENABLE SYNCHRONISER
    always_ff @(posedge clk or negedge en)
        if (!en)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], en};

    assign awake = enable_sync[1];

    // CYCLE COUNTER
    always_comb
        if (cycle == 4'd9 || cycle == 4'd15)
            cycle_next = 4'd0;
        else
            cycle_next = cycle + 4'd1;

    // Every other register is held cleared by awake, so it leaves reset on a clock edge.
    always_ff @(posedge clk or negedge awake)
        if (!awake) begin
            cycle    <= WAKE_CYCLE;
            tracking <= 1'b1;
        end else begin
            cycle    <= cycle_next;
            tracking <= cycle_next < 4'd2 || cycle_next > 4'd9;
        end

    // SAMPLING INSTANT
    // Both flags change on the falling edge in cycle 1, half a cycle before sample falls.
    always_ff @(negedge clk or negedge awake)
        if (!awake) begin
            opened  <= 1'b0;
            sampled <= 1'b0;
        end else begin
            opened  <= cycle == 4'd1;
            sampled <= sampled || cycle == 4'd1;
        end

    // SUCCESSIVE APPROXIMATION
    always_ff @(posedge clk or negedge awake)
        if (!awake) begin
            code         <= '0;
            result       <= '0;
            result_valid <= 1'b0;
        end else begin
            result_valid <= 1'b0;
            for (int i = 0; i < 8; i++) begin
                if (cycle == 4'(8 - i))
                    code[i] <= 1'b1;
                if (cycle == 4'(9 - i))
                    code[i] <= code[i] & ~cmp;
            end
            if (cycle == 4'd9) begin
                result       <= {code[7:1], code[0] & ~cmp};
                result_valid <= sampled;
                code         <= '0;
            end
        end

    // OUTPUTS
    // Every output is forced to its sleep level from en directly. This also defines the
    // outputs from time zero in co-simulation, where the first clear of the registers
    // only happens at the first clock edge.
    // tracking changes just after a rising edge, while clk is high, so clk_cmp cannot glitch.
    always_comb begin
        sample   = en & tracking;
        rst      = ~en | (tracking & ~opened);
        clk_cmp  = en & ~clk & ~tracking;
        cmp_en   = en;
        vcm_en   = en;
        vcm_fast = en & ~sampled;
        d        = en ? code : '0;
        dout     = en ? result : '0;
        done     = en & result_valid;
    end

endmodule
