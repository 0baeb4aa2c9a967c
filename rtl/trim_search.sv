`timescale 1ns/1ps

// Offset calibration search for the amplifier trim DAC. After enable, and
// once bias_ok is seen, we hold the amplifier in its comparator setup for 16
// clock cycles and then run a 7-bit successive approximation, 16 cycles a
// bit. The comparator is reset in the first cycle of a bit and integrates in
// the other 15, and the bit is decided on the last edge. When the code is
// final the amplifier is released and ready is raised.
module trim_search (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    input  logic       bias_ok,
    output logic       cal,
    output logic       rst,
    output logic       ready,
    output logic [6:0] code
);

    localparam logic [3:0] SETTLE = 4'd0;
    localparam logic [3:0] RUN    = 4'd8;
    localparam logic [6:0] MID    = 7'b1000000;

    logic [1:0] enable_sync;
    logic [1:0] bias_sync;
    logic [1:0] cmp_sync;
    logic       active;

    logic [3:0] slot;
    logic [3:0] cycle;
    logic [2:0] bit_index;

    // Enable synchroniser
    // en clears everything at once, but its release waits two clock edges.
    always_ff @(posedge clk or negedge en) begin
        if (!en)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], 1'b1};
    end

    assign active = enable_sync[1];

    // Input synchronisers
    always_ff @(posedge clk or negedge active) begin
        if (!active) begin
            bias_sync <= 2'b00;
            cmp_sync  <= 2'b00;
        end else begin
            bias_sync <= {bias_sync[0], bias_ok};
            cmp_sync  <= {cmp_sync[0], cmp};
        end
    end

    // Slot 1 decides bit 6, slot 7 decides bit 0
    assign bit_index = 3'(4'd7 - slot);

    // Search
    always_ff @(posedge clk or negedge active) begin
        if (!active) begin
            slot  <= SETTLE;
            cycle <= 4'd0;
            code  <= MID;
            cal   <= 1'b0;
            rst   <= 1'b0;
            ready <= 1'b0;
        end else if (slot == SETTLE) begin
            cal <= 1'b1;
            rst <= 1'b1;
            if (!bias_sync[1])
                cycle <= 4'd0;
            else begin
                cycle <= cycle + 4'd1;
                if (cycle == 4'd15)
                    slot <= 4'd1;
            end
        end else if (slot != RUN) begin
            cycle <= cycle + 4'd1;
            rst   <= 1'b0;
            if (cycle == 4'd15) begin
                code[bit_index] <= cmp_sync[1];
                slot <= slot + 4'd1;
                if (bit_index != 3'd0) begin
                    code[bit_index - 3'd1] <= 1'b1;
                    rst <= 1'b1;
                end else begin
                    cal   <= 1'b0;
                    ready <= 1'b1;
                end
            end
        end
    end

endmodule
