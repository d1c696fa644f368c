// Drives the real-number model with a list of input levels, one a conversion, and writes each code.

`timescale 1ns / 1ps

module kolsar_model_bench;

    real        vin = 0.0;
    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [7:0] dout;
    logic       done;

    kolsar_model model (.vin, .clk, .en, .dout, .done);

    always #500 clk = ~clk;

    // INPUT LIST
    real    levels [$];
    real    instants [$];
    integer next = 0;
    integer written = 0;
    integer codes;

    initial begin
        string  inputs, outputs;
        integer handle;
        real    level;
        if (!$value$plusargs("inputs=%s", inputs) || !$value$plusargs("codes=%s", outputs))
            $fatal(1, "kolsar_model_bench: give +inputs=FILE and +codes=FILE");
        handle = $fopen(inputs, "r");
        if (handle == 0)
            $fatal(1, "kolsar_model_bench: cannot open %s", inputs);
        while ($fscanf(handle, "%f\n", level) == 1)
            levels.push_back(level);
        $fclose(handle);
        if (levels.size() == 0)
            $fatal(1, "kolsar_model_bench: %s holds no levels", inputs);
        codes = $fopen(outputs, "w");
        vin = levels[0];
        next = 1;
        #2000 en = 1'b1;
    end

    // CONVERSIONS
    // Each level is applied when tracking starts (rst rises) and sampled when rst falls.
    always @(posedge model.sar.rst)
        if (en && next < levels.size()) begin
            vin = levels[next];
            next++;
        end

    always @(negedge model.sar.rst)
        instants.push_back($realtime);

    always @(posedge done) begin
        $fdisplay(codes, "%0.3f %0d", instants.pop_front(), dout);
        written++;
        if (written == levels.size()) begin
            $fclose(codes);
            $finish;
        end
    end

endmodule
