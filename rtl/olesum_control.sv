// Conversion control of one olesum column: phases, cycle count, path swap, bucket exchange and the up/down count.
`timescale 1ns / 1ps

module olesum_control (
    input  logic        clk,
    input  logic        pd,            // 1: sleep
    input  logic        soc,
    input  logic [3:0]  n_log2,
    input  logic        decision,      // 1 when x is below r
    output logic [3:0]  phase_req,
    output logic        swap,
    output logic        exchange,
    output logic        steer,         // 1: the x units of the reference sample VREF2
    output logic        orient,        // orientation of the mirror's exchanged pairs
    output logic        select_m,      // 1: reference unit Mb samples VREF2, for its phi4 transfer
    output logic        bucket_reset,
    output logic        analog_on,
    output logic [10:0] count,
    output logic        done
);

    // CLOCK GATE
    // The enable is latched while clk is low, so the gated clock never gets a short pulse.
    logic clock_enable;
    logic gated_clk;

    always_latch begin
        if (!clk)
            clock_enable = !pd;
    end

    assign gated_clk = clk & clock_enable;

    // CONVERSION LENGTH
    logic [10:0] cycles;
    logic [10:0] half;

    always_comb begin
        if (n_log2 >= 4'd5 && n_log2 <= 4'd10)
            cycles = 11'd1 << n_log2;
        else
            cycles = 11'd1024;
        half = cycles >> 1;
    end

    // SEQUENCE
    // Cycle 0 is the reset cycle, 1..N convert, and N + 1 holds only its phi1 for the last read.
    logic        active;
    logic [1:0]  phase;
    logic [10:0] cycle;

    wire last_phase  = (phase == 2'd3);
    wire final_cycle = (cycle == cycles + 11'd1);
    wire counting    = (cycle != 11'd0) && !final_cycle;
    wire second_half = (cycle > half);

    // ORIENTATION SEQUENCE
    // Both halves run the same sequence: the Thue-Morse sequence of N/4 cycles followed by its mirror
    // image. Each half then holds as many cycles of one orientation as of the other, as many rises as
    // falls, and starts and ends low, so orient never toggles on cycle 1, on the exchange or after cycle N.
    // The parity of an index within the half gives it where log2(N/2) is even; where it is odd, the
    // parity of the index within the quarter does.
    logic [9:0] half_mask;
    logic [9:0] sequence_mask;
    logic       next_orient;

    always_comb begin
        half_mask     = half[9:0] - 10'd1;
        sequence_mask = (^half_mask) ? (half_mask >> 1) : half_mask;
        next_orient   = ^(cycle[9:0] & sequence_mask);
    end

    always_ff @(posedge gated_clk or posedge pd) begin
        if (pd) begin
            active       <= 1'b0;
            phase        <= 2'd0;
            cycle        <= 11'd0;
            exchange     <= 1'b0;
            done         <= 1'b0;
            bucket_reset <= 1'b0;
            phase_req    <= 4'b0000;
            orient       <= 1'b0;
        end else if (!active) begin
            bucket_reset <= 1'b1;
            phase_req    <= 4'b0000;
            orient       <= 1'b0;
            if (soc) begin
                active    <= 1'b1;
                phase     <= 2'd0;
                cycle     <= 11'd0;
                exchange  <= 1'b0;
                done      <= 1'b0;
                phase_req <= 4'b0001;
            end
        end else if (final_cycle) begin
            active       <= 1'b0;
            done         <= 1'b1;
            bucket_reset <= 1'b1;
            phase_req    <= 4'b0000;
            orient       <= 1'b0;
        end else begin
            phase <= phase + 2'd1;
            if (last_phase) begin
                cycle        <= cycle + 11'd1;
                bucket_reset <= 1'b0;
                phase_req    <= 4'b0001;
                orient       <= (cycle < cycles) && next_orient;
                if (cycle == half)
                    exchange <= 1'b1;
            end else begin
                phase_req <= phase_req << 1;
            end
        end
    end

    // DECISION, STEER, SWAP AND COUNT
    // These move on the falling edge. steer rises in phi1 and falls in phi3, so the reference gates settle
    // before the phi2 transfer and return after it. select_m does the reverse in every cycle, so Mb's gate
    // moves at the same points of the cycle as the x units' gates. The swap waits for the phi2 transfer
    // gates to close.
    always_ff @(negedge gated_clk or posedge pd) begin
        if (pd) begin
            steer    <= 1'b0;
            select_m <= 1'b0;
            swap     <= 1'b0;
            count    <= 11'd0;
        end else if (active && phase == 2'd0 && final_cycle) begin
            select_m <= 1'b0;
        end else if (active && phase == 2'd0) begin
            steer    <= counting && decision;
            select_m <= 1'b0;
            if (!counting) begin
                swap  <= 1'b0;
                count <= 11'd0;
            end else if (decision) begin
                count <= second_half ? count - 11'd1 : count + 11'd1;
            end
        end else if (active && phase == 2'd2) begin
            steer    <= 1'b0;
            select_m <= 1'b1;
            if (cycle == half)
                swap <= 1'b1;
        end
    end

    // ANALOG ENABLE
    assign analog_on = !pd;

endmodule
