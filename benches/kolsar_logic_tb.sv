// Self-checking testbench of the SAR logic inside the real-number model.

`timescale 1ns / 1ps

module kolsar_logic_tb;

    localparam time HALF_PERIOD = 500;
    localparam time WAKE_LIMIT  = 12000;    // en rising to the first sampling instant
    localparam time TIME_LIMIT  = 20000000;
    localparam int  RANDOM_INPUTS = 200;
    localparam int  SHOWN = 30;             // failures printed in full

    typedef enum {SLEEP, WAKE, RUN} state_t;

    real        vin = 0.0;
    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [7:0] dout;
    logic       done;

    kolsar_model dut (.vin(vin), .clk(clk), .en(en), .dout(dout), .done(done));

    // EXPECTED STATE
    state_t     state = SLEEP;
    int         cycle = 0;                  // cycle of the conversion in RUN
    logic [7:0] code;                       // code of the conversion in progress
    real        vin_sampled;
    logic [7:0] result = '0;                // expected dout
    time        en_rise = 0;
    logic       late = 1'b0;                // the first sampling instant is overdue
    time        clk_edge = 0;
    time        en_edge = 0;

    // COUNTS
    int failures = 0;
    int conversions_checked = 0;
    int conversions_completed = 0;
    int conversions_planned = 0;
    int done_rises = 0;
    int comparator_clocks = 0;              // since the last sampling instant
    int wakes = 0;
    int aborts = 0;
    int seed = 7;

    event cycle_started;
    event sampled;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL at %t: %s", $realtime, message);
    endtask

    function automatic logic [7:0] ideal_code(input real value);
        return 8'($rtoi($floor(256.0 * value / dut.vref)));
    endfunction

    // CLOCK
    // clk_edge is written before clk moves, so every output change caused by the edge sees it.
    initial
        forever begin
            #1 check_levels("1 ns after a clk edge");
            #(HALF_PERIOD - 2) check_levels("1 ns before a clk edge");
            #1;
            clk_edge = $time;
            clk = ~clk;
        end

    // REFERENCE SEQUENCE
    always @(posedge clk) begin
        if (state == RUN) begin
            if (cycle == 9) begin
                if (comparator_clocks != 8)
                    fail($sformatf("%0d comparator clocks in a conversion, not 8", comparator_clocks));
                result = code;
                conversions_completed++;
            end
            cycle = (cycle + 1) % 10;
        end
        -> cycle_started;
    end

    always @(negedge clk)
        if (state == RUN && cycle == 1)
            take_sample();

    task automatic take_sample;
        vin_sampled = vin;
        code = ideal_code(vin);
        comparator_clocks = 0;
        -> sampled;
    endtask

    // The first sampling instant after a wake is taken from rst, and every later one is predicted.
    always @(negedge dut.sar.rst)
        if (state == WAKE) begin
            if ($time - en_rise > WAKE_LIMIT)
                fail($sformatf("first sampling instant %0d ns after en rose", $time - en_rise));
            if ($time != clk_edge || clk !== 1'b0)
                fail("first sampling instant away from a falling clk edge");
            state = RUN;
            cycle = 1;
            take_sample();
        end

    // ENABLE
    // The expected state changes before en does, so the checks below never see the old one.
    task automatic set_enable(input logic level);
        if (level) begin
            state = WAKE;
            en_rise = $time;
            late = 1'b0;
            wakes++;
        end else
            state = SLEEP;
        result = '0;
        en_edge = $time;
        en = level;
    endtask

    // LEVELS
    task automatic check_levels(input string where);
        logic       sample_level, rst_level, clk_cmp_level, awake_level, fast_level, done_level;
        logic [7:0] d_level, dout_level;
        int         trial;

        awake_level = state != SLEEP;
        fast_level  = state == WAKE;
        d_level     = '0;
        dout_level  = result;
        done_level  = 1'b0;
        case (state)
            SLEEP: begin
                sample_level  = 1'b0;
                rst_level     = 1'b1;
                clk_cmp_level = 1'b0;
            end
            WAKE: begin
                sample_level  = 1'b1;
                rst_level     = 1'b1;
                clk_cmp_level = 1'b0;
                if ($time - en_rise > WAKE_LIMIT && !late) begin
                    late = 1'b1;
                    fail("no sampling instant within 12 us of en rising");
                end
            end
            default: begin
                sample_level  = cycle < 2;
                rst_level     = cycle == 0 || (cycle == 1 && clk);
                clk_cmp_level = cycle >= 2 && !clk;
                done_level    = cycle == 0;
                if (cycle >= 2) begin
                    trial   = 9 - cycle;
                    d_level = (code & ~((8'd2 << trial) - 8'd1)) | (8'd1 << trial);
                end
            end
        endcase

        compare("sample", where, dut.sar.sample, sample_level);
        compare("rst", where, dut.sar.rst, rst_level);
        compare("clk_cmp", where, dut.sar.clk_cmp, clk_cmp_level);
        compare("cmp_en", where, dut.sar.cmp_en, awake_level);
        compare("vcm_en", where, dut.sar.vcm_en, awake_level);
        compare("vcm_fast", where, dut.sar.vcm_fast, fast_level);
        compare("d", where, dut.sar.d, d_level);
        compare("dout", where, dout, dout_level);
        compare("done", where, done, done_level);
    endtask

    task automatic compare(input string name, input string where, input logic [7:0] actual,
                           input logic [7:0] expected);
        if (actual !== expected)
            fail($sformatf("%s is %0h, not %0h, %s, %s", name, actual, expected, where, position()));
    endtask

    function automatic string position;
        if (state == RUN)
            return $sformatf("cycle %0d", cycle);
        else if (state == WAKE)
            return "waking";
        else
            return "asleep";
    endfunction

    // CODES
    always @(posedge clk) begin
        #1;
        if (state == RUN && cycle == 0) begin
            conversions_checked++;
            if (dout !== ideal_code(vin_sampled))
                fail($sformatf("code %0d for %.6f V, not %0d", dout, vin_sampled, ideal_code(vin_sampled)));
            if (done_rises != conversions_completed)
                fail($sformatf("%0d done pulses for %0d conversions", done_rises, conversions_completed));
        end
    end

    // EDGES
    always @(dut.sar.sample or dut.sar.rst or dut.sar.clk_cmp or dut.sar.cmp_en or dut.sar.vcm_en
             or dut.sar.vcm_fast or dut.sar.d or dout or done)
        if ($time != clk_edge && $time != en_edge)
            fail("an output moved away from a clk or en edge");

    always @(posedge dut.sar.clk_cmp)
        comparator_clocks++;

    always @(posedge done) begin
        done_rises++;
        if (!(state == RUN && cycle == 0 && $time == clk_edge && clk))
            fail("done rose away from the start of cycle 0");
    end

    always @(negedge done)
        if (en && !(state == RUN && cycle == 1 && $time == clk_edge && clk))
            fail("done fell away from the end of cycle 0");

    // STIMULUS TASKS
    // Each input is changed 200 ns after the rising edge that follows its sampling instant,
    // so that the code must follow the input held at the instant rst falls.
    task automatic convert(input real value);
        vin = value;
        @sampled;
        conversions_planned++;
        #(HALF_PERIOD + 200);
    endtask

    // Random inputs keep 0.2 LSB from a code edge, because the model adds kT/C noise even
    // without a parameter file, and an input a few hundredths of an LSB from an edge can
    // convert to the code beside it.
    function automatic real random_input;
        int   level;
        real  fraction;
        level    = $unsigned($random(seed)) % 256;
        fraction = 0.2 + 0.6 * ($unsigned($random(seed)) % 1000) / 1000.0;
        return (level + fraction) * dut.vref / 256.0;
    endfunction

    task automatic wait_cycle(input int number);
        do
            @cycle_started;
        while (!(state == RUN && cycle == number));
    endtask

    // en rises at the given time after a rising clk edge.
    task automatic wake(input int phase);
        @(posedge clk);
        #phase;
        set_enable(1'b1);
    endtask

    // en falls at the given time into a cycle of the conversion of value (cycles 2 to 9)
    // or of the one after it (cycles 0 and 1).
    task automatic abort(input real value, input int number, input int offset);
        vin = value;
        @sampled;
        #(HALF_PERIOD + ((number + 8) % 10) * 2 * HALF_PERIOD + offset);
        if (number < 2)
            conversions_planned++;
        if (number >= 2 || (number == 1 && offset > HALF_PERIOD))
            aborts++;
        set_enable(1'b0);
        #1 check_levels("1 ns after en fell");
    endtask

    task automatic finish_conversion;
        wait_cycle(0);
        #300;
    endtask

    // STIMULUS
    int phases [8] = '{3, 120, 250, 497, 503, 640, 875, 996};
    int sleeps [8] = '{150, 1700, 5000, 20000, 700, 2500, 10000, 50000};

    initial begin
        $timeformat(-9, 0, " ns", 0);
        #3200 set_enable(1'b1);

        // CODE CENTRES
        for (int level = 0; level < 256; level++)
            convert((level + 0.5) * dut.vref / 256.0);

        // RANDOM INPUTS AND THE ENDS OF THE RANGE
        for (int i = 0; i < RANDOM_INPUTS; i++)
            convert(random_input());
        convert(0.0);
        convert(dut.vref * (1.0 - 0.1 / 256.0));
        finish_conversion();

        // SLEEP AND WAKE
        // The first sleep lies between two clk edges, and en rises again at once.
        for (int i = 0; i < 8; i++) begin
            set_enable(1'b0);
            #(sleeps[i]);
            if (i == 0)
                set_enable(1'b1);
            else
                wake(phases[i]);
            for (int j = 0; j < 3; j++)
                convert(random_input());
            finish_conversion();
        end

        // EN FALLING INSIDE A CONVERSION
        for (int number = 0; number < 10; number++)
            for (int half = 0; half < 2; half++) begin
                abort(random_input(), number, half ? 750 : 250);
                #(sleeps[(number + half) % 8]);
                wake(phases[(3 * number + half) % 8]);
                convert(random_input());
                finish_conversion();
            end

        set_enable(1'b0);
        #5000;
        report();
    end

    initial begin
        #TIME_LIMIT;
        fail("time-out before the stimulus ended");
        report();
    end

    task automatic report;
        if (conversions_checked != conversions_planned)
            fail($sformatf("%0d conversions checked, %0d planned", conversions_checked, conversions_planned));
        if (done_rises != conversions_completed)
            fail($sformatf("%0d done pulses for %0d conversions", done_rises, conversions_completed));
        $display("wakes = %0d", wakes);
        $display("aborted_conversions = %0d", aborts);
        $display("failures = %0d", failures);
        $display("conversions_checked = %0d", conversions_checked);
        $finish;
    endtask

endmodule
