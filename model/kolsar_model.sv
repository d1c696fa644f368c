// Real-number model of the KOLSAR converter around the unchanged SAR logic.

`timescale 1ns / 1ps

module kolsar_model (
    input  real        vin,
    input  logic       clk,
    input  logic       en,
    output logic [7:0] dout,
    output logic       done
);

    localparam real BOLTZMANN = 1.380649e-23;

    // PARAMETERS
    // Capacitances in F, voltages in V, delay in s. The defaults are the ideal converter, with
    // the plan's unit, a bridge that meets (16 Cu + Cp) / 15 exactly and no noise. A parameter
    // file given with +kolsar_params=FILE replaces any of them.
    real c_msb [3:0];          // bm3 to bm0, the 8, 4, 2 and 1 unit plates of d7 to d4
    real c_lsb [3:0];          // bl3 to bl0, driven by d3 to d0
    real c_sample   = 46e-15;  // cs, samples with the MSB side and then sits at vss
    real c_term     = 46e-15;  // terminating unit on top_lsb
    real c_bridge   = 49.07e-15;
    real c_top      = 100e-15; // top to ground, comparator input and switch junctions included
    real c_top_lsb  = 0.0;     // top_lsb to ground
    real c_ref      = 782e-15; // Cr from ref to its plate at vss
    real c_ref_par  = 100e-15; // ref to ground
    real vref       = 1.0;
    real vcm        = 0.5;
    real temperature = 0.0;    // K, for the kT/C noise, which the ideal default leaves out
    real offset     = 0.0;     // comparator offset, referred to top against ref
    real noise      = 0.0;     // comparator noise, rms
    real delay      = 2e-9;    // comparator decision time at a quarter-LSB residue
    real half_cycle = 500e-9;  // clk_cmp high time, the longest decision the register can store
    integer seed    = 1;

    // LOGIC
    logic       sample, rst, clk_cmp, cmp_en, vcm_en, vcm_fast, cmp;
    logic [7:0] d;

    sar_logic sar (
        .clk, .en, .cmp, .sample, .rst, .clk_cmp, .cmp_en, .vcm_en, .vcm_fast, .d, .dout, .done
    );

    // NOISE
    function automatic real gaussian(input real sigma);
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // PARAMETER FILE
    task automatic load(input string file);
        integer     handle, count;
        reg [255:0] name;           // a packed name, since Icarus cannot take a case over a string
        real    value;
        handle = $fopen(file, "r");
        if (handle == 0)
            $fatal(1, "kolsar_model: cannot open %s", file);
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s %f\n", name, value);
            if (count == 2) begin
                case (name)
                    "c_bm3":       c_msb[3] = value;
                    "c_bm2":       c_msb[2] = value;
                    "c_bm1":       c_msb[1] = value;
                    "c_bm0":       c_msb[0] = value;
                    "c_bl3":       c_lsb[3] = value;
                    "c_bl2":       c_lsb[2] = value;
                    "c_bl1":       c_lsb[1] = value;
                    "c_bl0":       c_lsb[0] = value;
                    "c_bs":        c_sample = value;
                    "c_term":      c_term = value;
                    "c_bridge":    c_bridge = value;
                    "c_top":       c_top = value;
                    "c_top_lsb":   c_top_lsb = value;
                    "c_ref":       c_ref = value;
                    "c_ref_par":   c_ref_par = value;
                    "vref":        vref = value;
                    "vcm":         vcm = value;
                    "temperature": temperature = value;
                    "offset":      offset = value;
                    "noise":       noise = value;
                    "delay":       delay = value;
                    "half_cycle":  half_cycle = value;
                    "seed":        seed = $rtoi(value);
                    default:       $fatal(1, "kolsar_model: unknown parameter %0s in %s", name, file);
                endcase
            end else if (count > 0)
                $fatal(1, "kolsar_model: unreadable line after %0s in %s", name, file);
        end
        $fclose(handle);
    endtask

    initial begin
        string file;
        for (int i = 0; i < 4; i++) begin
            c_msb[i] = 46e-15 * (1 << i);
            c_lsb[i] = 46e-15 * (1 << i);
        end
        if ($value$plusargs("kolsar_params=%s", file))
            load(file);
    end

    // CHARGE ON THE FLOATING NODES
    // Sampled when rst falls: top holds vcm against vin on the MSB side, top_lsb holds vss
    // against vss, and ref holds vcm. Each takes its own kT/C noise. After that the two top
    // nodes conserve charge while the plates move to the trial code.
    real msb_total, lsb_total, top_total, lsb_node_total, ref_total;
    real q_top, q_top_lsb, v_ref;

    always @(negedge rst) begin
        msb_total      = c_msb[3] + c_msb[2] + c_msb[1] + c_msb[0] + c_sample;
        lsb_total      = c_lsb[3] + c_lsb[2] + c_lsb[1] + c_lsb[0] + c_term;
        top_total      = msb_total + c_bridge + c_top;
        lsb_node_total = lsb_total + c_bridge + c_top_lsb;
        ref_total      = c_ref + c_ref_par;

        q_top     = msb_total * (vcm - vin) + c_bridge * vcm + c_top * vcm
                  + gaussian($sqrt(BOLTZMANN * temperature * top_total));
        q_top_lsb = -c_bridge * vcm + gaussian($sqrt(BOLTZMANN * temperature * lsb_node_total));
        v_ref     = vcm + gaussian($sqrt(BOLTZMANN * temperature / ref_total));
    end

    // TOP PLATE AT THE TRIAL CODE
    // Nodal equations of top (t) and top_lsb (l) with the plates at d:
    //   top_total t - c_bridge l = q_top + sum over MSB plates of C vplate
    //   -c_bridge t + lsb_node_total l = q_top_lsb + sum over LSB plates of C vplate
    function automatic real top_voltage(input logic [7:0] code);
        real drive_msb, drive_lsb, determinant;
        drive_msb = 0.0;
        drive_lsb = 0.0;
        for (int i = 0; i < 4; i++) begin
            drive_msb += c_msb[i] * (code[4 + i] ? vref : 0.0);
            drive_lsb += c_lsb[i] * (code[i] ? vref : 0.0);
        end
        determinant = top_total * lsb_node_total - c_bridge * c_bridge;
        return ((q_top + drive_msb) * lsb_node_total + c_bridge * (q_top_lsb + drive_lsb)) / determinant;
    endfunction

    // COMPARATOR
    // Decides top against ref after its delay, and holds the decision in its latch. A decision
    // that would come after clk_cmp falls never reaches the latch, which keeps the last one.
    real residue;

    always @(posedge clk_cmp) begin
        residue = top_voltage(d) - v_ref + offset + gaussian(noise);
        if (delay < half_cycle) begin
            #(delay * 1e9);
            if (en)
                cmp = residue > 0.0;
        end
    end

    always @(negedge en)
        cmp = 1'b0;

    initial cmp = 1'b0;

endmodule
