// Fine-leg delta-sigma modulators and the bandwidth step
`timescale 1ns / 1ps

module tco_dsm (
    input  wire        clk,
    input  wire        en,
    input  wire [9:0]  acq,
    input  wire [16:0] d1,
    input  wire [16:0] d2,
    input  wire [16:0] d3,
    output reg         s1,
    output reg         s2,
    output reg         s3,
    output reg         bw
);

    reg [16:0] acc1;
    reg [16:0] acc2;
    reg [16:0] acc3;

    // Add each word on the share edge, the carry is the decision
    always @(posedge clk or negedge en) begin
        if (!en) begin
            {s1, acc1} <= 18'd0;
            {s2, acc2} <= 18'd0;
            {s3, acc3} <= 18'd0;
        end else begin
            {s1, acc1} <= {1'b0, acc1} + {1'b0, d1};
            {s2, acc2} <= {1'b0, acc2} + {1'b0, d2};
            {s3, acc3} <= {1'b0, acc3} + {1'b0, d3};
        end
    end

    // Hold BW high while EN is low and for the first acq edges after it, then low
    reg [9:0] count;
    always @(posedge clk or negedge en) begin
        if (!en) begin
            count <= 10'd0;
            bw <= 1'b1;
        end else if (count < acq) begin
            count <= count + 10'd1;
            bw <= count + 10'd1 < acq;
        end else begin
            bw <= 1'b0;
        end
    end

endmodule
