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

    // Floating nodes and bottom plates, as indices of the capacitance tables
    localparam int TOP = 0, LSB = 1, REF = 2;
    localparam int BM3 = 0, BM2 = 1, BM1 = 2, BM0 = 3, BS = 4, BL3 = 5, BL2 = 6, BL1 = 7, BL0 = 8;

    // PARAMETERS
    // Capacitances in F, voltages in V, delay in s. The defaults are the ideal converter, with a
    // 46 fF unit, a bridge that meets (16 Cu + Cp) / 15 exactly and no noise. A parameter file
    // given with +kolsar_params=FILE replaces any of them.
    real plate [0:2][0:8];     // node to bottom plate, c_bm3 .. c_bs on top, c_bl3 .. c_bl0 on top_lsb
    real c_term     = 46e-15;  // terminating unit on top_lsb
    real c_top      = 100e-15; // top to ground, comparator input and switch junctions included
    real c_top_lsb  = 0.0;     // top_lsb to ground
    real c_ref      = 782e-15; // Cr from ref to its plate at vss
    real c_ref_par  = 100e-15; // ref to ground
    real c_bridge   = 49.07e-15;
    real c_top_ref  = 0.0;     // wiring from top to ref
    real c_lsb_ref  = 0.0;     // wiring from top_lsb to ref
    real vref       = 1.0;
    real vcm        = 0.5;
    real temperature = 0.0;    // K, for the kT/C noise, which the ideal default leaves out
    real offset     = 0.0;     // comparator offset, added to top against ref
    real noise      = 0.0;     // comparator noise, rms
    real delay      = 2e-9;    // comparator decision time at a quarter-LSB residue
    real half_cycle = 500e-9;  // clk_cmp high time, the longest decision the register can store
    real drop [0:3];           // sampled plates below vin while tracking, a cubic in vin (V, 1, 1/V, 1/V2)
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
    // The names after c_lsb_ref are wiring from a node to a plate that is not its own, from
    // the extraction. They default to zero.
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
                    "c_bm3":       plate[TOP][BM3] = value;
                    "c_bm2":       plate[TOP][BM2] = value;
                    "c_bm1":       plate[TOP][BM1] = value;
                    "c_bm0":       plate[TOP][BM0] = value;
                    "c_bl3":       plate[LSB][BL3] = value;
                    "c_bl2":       plate[LSB][BL2] = value;
                    "c_bl1":       plate[LSB][BL1] = value;
                    "c_bl0":       plate[LSB][BL0] = value;
                    "c_bs":        plate[TOP][BS] = value;
                    "c_term":      c_term = value;
                    "c_bridge":    c_bridge = value;
                    "c_top":       c_top = value;
                    "c_top_lsb":   c_top_lsb = value;
                    "c_ref":       c_ref = value;
                    "c_ref_par":   c_ref_par = value;
                    "c_top_ref":   c_top_ref = value;
                    "c_lsb_ref":   c_lsb_ref = value;
                    "c_top_bl3":   plate[TOP][BL3] = value;
                    "c_top_bl2":   plate[TOP][BL2] = value;
                    "c_top_bl1":   plate[TOP][BL1] = value;
                    "c_top_bl0":   plate[TOP][BL0] = value;
                    "c_lsb_bm3":   plate[LSB][BM3] = value;
                    "c_lsb_bm2":   plate[LSB][BM2] = value;
                    "c_lsb_bm1":   plate[LSB][BM1] = value;
                    "c_lsb_bm0":   plate[LSB][BM0] = value;
                    "c_lsb_bs":    plate[LSB][BS] = value;
                    "c_ref_bm3":   plate[REF][BM3] = value;
                    "c_ref_bm2":   plate[REF][BM2] = value;
                    "c_ref_bm1":   plate[REF][BM1] = value;
                    "c_ref_bm0":   plate[REF][BM0] = value;
                    "c_ref_bs":    plate[REF][BS] = value;
                    "c_ref_bl3":   plate[REF][BL3] = value;
                    "c_ref_bl2":   plate[REF][BL2] = value;
                    "c_ref_bl1":   plate[REF][BL1] = value;
                    "c_ref_bl0":   plate[REF][BL0] = value;
                    "vref":        vref = value;
                    "vcm":         vcm = value;
                    "temperature": temperature = value;
                    "offset":      offset = value;
                    "noise":       noise = value;
                    "delay":       delay = value;
                    "half_cycle":  half_cycle = value;
                    "seed":        seed = $rtoi(value);
                    "drop0":       drop[0] = value;
                    "drop1":       drop[1] = value;
                    "drop2":       drop[2] = value;
                    "drop3":       drop[3] = value;
                    default:       $fatal(1, "kolsar_model: unknown parameter %0s in %s", name, file);
                endcase
            end else if (count > 0)
                $fatal(1, "kolsar_model: unreadable line after %0s in %s", name, file);
        end
        $fclose(handle);
    endtask

    // NODAL EQUATIONS
    // For top, top_lsb and ref (n), with every bottom plate p at its own voltage:
    //   total[n] v[n] - sum over the other nodes m of couple[n][m] v[m] = q[n] + sum over p of plate[n][p] v[p]
    // The system is solved once for top minus ref, as a weight for every bit and a base level
    // that each sampling instant sets, so that a trial costs only a sum.
    real ground [0:2];          // to fixed nets, c_term and Cr included
    real total [0:2];
    real couple [0:2][0:2];
    real charge [0:2];
    real matrix [0:2][0:2];
    real difference [0:2];      // row of the inverse that gives top minus ref
    real weight [7:0];          // top minus ref for each bit at vref
    real base;                  // top minus ref with every plate at vss

    function automatic real minor(input int row, input int column);
        int r0, r1, c0, c1;
        r0 = row == 0 ? 1 : 0;
        r1 = row == 2 ? 1 : 2;
        c0 = column == 0 ? 1 : 0;
        c1 = column == 2 ? 1 : 2;
        return matrix[r0][c0] * matrix[r1][c1] - matrix[r0][c1] * matrix[r1][c0];
    endfunction

    function automatic real cofactor(input int row, input int column);
        return ((row + column) % 2 ? -1.0 : 1.0) * minor(row, column);
    endfunction

    // ARRAY SOLUTION
    real sampled [0:2];         // charge per volt of vin at each node
    real reset [0:2];           // charge at each node with vin at vss

    task automatic prepare();
        real held [0:2];
        real determinant;
        for (int a = 0; a < 3; a++)
            for (int b = 0; b < 3; b++)
                couple[a][b] = 0.0;
        couple[TOP][LSB] = c_bridge;
        couple[TOP][REF] = c_top_ref;
        couple[LSB][REF] = c_lsb_ref;
        for (int a = 0; a < 3; a++)
            for (int b = 0; b < a; b++)
                couple[a][b] = couple[b][a];
        ground[TOP] = c_top;
        ground[LSB] = c_top_lsb + c_term;
        ground[REF] = c_ref + c_ref_par;
        held[TOP] = vcm;
        held[LSB] = 0.0;
        held[REF] = vcm;

        for (int node = 0; node < 3; node++) begin
            total[node] = ground[node];
            for (int index = 0; index < 9; index++)
                total[node] += plate[node][index];
            for (int other = 0; other < 3; other++)
                total[node] += couple[node][other];
            for (int other = 0; other < 3; other++)
                matrix[node][other] = node == other ? total[node] : -couple[node][other];
        end

        for (int node = 0; node < 3; node++) begin
            sampled[node] = plate[node][BS];
            for (int i = 0; i < 4; i++)
                sampled[node] += plate[node][BM0 - i];
            reset[node] = 0.0;
            for (int other = 0; other < 3; other++)
                reset[node] += matrix[node][other] * held[other];
        end

        // inverse from the adjugate, whose entry (node, other) is cofactor(other, node)
        determinant = 0.0;
        for (int column = 0; column < 3; column++)
            determinant += matrix[0][column] * cofactor(0, column);
        for (int other = 0; other < 3; other++)
            difference[other] = (cofactor(other, TOP) - cofactor(other, REF)) / determinant;

        for (int i = 0; i < 4; i++) begin
            weight[4 + i] = 0.0;
            weight[i] = 0.0;
            for (int other = 0; other < 3; other++) begin
                weight[4 + i] += difference[other] * plate[other][BM0 - i] * vref;
                weight[i] += difference[other] * plate[other][BL0 - i] * vref;
            end
        end
    endtask

    initial begin
        string file;
        for (int node = 0; node < 3; node++)
            for (int index = 0; index < 9; index++)
                plate[node][index] = 0.0;
        for (int i = 0; i < 4; i++) begin
            plate[TOP][BM0 - i] = 46e-15 * (1 << i);
            plate[LSB][BL0 - i] = 46e-15 * (1 << i);
        end
        plate[TOP][BS] = 46e-15;
        for (int power = 0; power < 4; power++)
            drop[power] = 0.0;
        if ($value$plusargs("kolsar_params=%s", file))
            load(file);
        prepare();
    end

    // CHARGE ON THE FLOATING NODES
    // Sampled when rst falls: top holds vcm against the tracked input on the MSB side and cs,
    // top_lsb holds vss against vss, and ref holds vcm. Each takes its own kT/C noise. After that
    // the three nodes conserve charge while the plates move to the trial code. The tracked input
    // is vin less the drop that the input path's leakage makes across the source and switches.
    function automatic real tracked(input real level);
        return level - (drop[0] + level * (drop[1] + level * (drop[2] + level * drop[3])));
    endfunction

    always @(negedge rst) begin
        base = 0.0;
        for (int node = 0; node < 3; node++) begin
            charge[node] = reset[node] - sampled[node] * tracked(vin)
                         + gaussian($sqrt(BOLTZMANN * temperature * total[node]));
            base += difference[node] * charge[node];
        end
    end

    function automatic real top_against_ref(input logic [7:0] code);
        real level;
        level = base;
        for (int bit_index = 0; bit_index < 8; bit_index++)
            if (code[bit_index])
                level += weight[bit_index];
        return level;
    endfunction

    // COMPARATOR
    // Decides top against ref after its delay, and holds the decision in its latch. A decision
    // that would come after clk_cmp falls never reaches the latch, which keeps the last one.
    real residue;

    always @(posedge clk_cmp) begin
        residue = top_against_ref(d) + offset + gaussian(noise);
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
