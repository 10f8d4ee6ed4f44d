// Modulator unit tests
`timescale 1ns / 1ps

module tco_dsm_tb;

    localparam integer PERIOD = 125;
    localparam integer BITS = 17;
    localparam [63:0] SCALE = 64'd1 << BITS;
    // a counted run longer than 2^17 periods, and no multiple of it
    localparam [63:0] COUNTED = 64'd200000;

    reg clk = 1'b0;
    reg en = 1'b0;
    reg [16:0] d1 = 17'd0;
    reg [16:0] d2 = 17'd0;
    reg [16:0] d3 = 17'd0;
    reg [9:0] acq = 10'd120;
    wire s1;
    wire s2;
    wire s3;
    wire bw;
    integer edges;

    reg [63:0] ones1;
    reg [63:0] ones2;
    reg [63:0] ones3;
    integer passed = 0;
    integer failed = 0;
    integer word;
    integer bit;

    tco_dsm dut (
        .clk(clk), .en(en), .d1(d1), .d2(d2), .d3(d3), .acq(acq),
        .s1(s1), .s2(s2), .s3(s3), .bw(bw)
    );

    always #(PERIOD / 2.0) clk = ~clk;

    // Clear the accumulators with EN low, then release EN between clock edges
    task restart;
        begin
            @(negedge clk);
            en = 1'b0;
            @(negedge clk);
            en = 1'b1;
        end
    endtask

    // Count the ones of each output over a number of periods, one sample per period
    task count;
        input [63:0] periods;
        reg [63:0] index;
        begin
            ones1 = 0;
            ones2 = 0;
            ones3 = 0;
            for (index = 0; index < periods; index = index + 1) begin
                @(negedge clk);
                ones1 = ones1 + s1;
                ones2 = ones2 + s2;
                ones3 = ones3 + s3;
            end
        end
    endtask

    task report;
        input ok;
        input [8*40-1:0] name;
        input [63:0] value;
        input [63:0] ones;
        input [63:0] expected;
        begin
            if (ok) begin
                passed = passed + 1;
            end else begin
                failed = failed + 1;
                $display("FAIL %0s: word %0d gave %0d ones, expected %0d", name, value, ones, expected);
            end
        end
    endtask

    // Check an 8-bit word over whole 256-period sequences: the ones equal the word
    task check_exact;
        input [8*40-1:0] name;
        input [63:0] value;
        input [63:0] ones;
        begin
            report(ones == value, name, value, ones, value);
        end
    endtask

    // Check a 17-bit word over the counted run: the mean within one LSB, and the ones
    // exactly floor(periods * word / 2^17) since the accumulator starts at zero
    task check_counted;
        input [8*40-1:0] name;
        input [63:0] value;
        input [63:0] ones;
        reg [63:0] target;
        reg [63:0] error;
        begin
            target = COUNTED * value;
            error = ones * SCALE > target ? ones * SCALE - target : target - ones * SCALE;
            report(error <= COUNTED && ones == target / SCALE, name, value, ones, target / SCALE);
        end
    endtask

    // Run the 17-bit words of one counted run on the three channels
    task counted_run;
        input [8*40-1:0] name;
        input [16:0] w1;
        input [16:0] w2;
        input [16:0] w3;
        begin
            d1 = w1;
            d2 = w2;
            d3 = w3;
            restart;
            count(COUNTED);
            check_counted({name, " s1"}, w1, ones1);
            check_counted({name, " s2"}, w2, ones2);
            check_counted({name, " s3"}, w3, ones3);
        end
    endtask

    // Count the rising edges after a restart until BW falls, at most limit
    task bw_edges;
        input integer limit;
        begin
            restart;
            edges = 0;
            while (bw && edges < limit) begin
                @(posedge clk);
                #1;
                edges = edges + 1;
            end
        end
    endtask

    initial begin
        // EN low holds every output at zero
        $display("tco_dsm_tb: EN low");
        d1 = 17'h1FFFF;
        d2 = 17'h10000;
        d3 = 17'h0FFFF;
        en = 1'b0;
        count(300);
        report(ones1 == 0, "en low s1", d1, ones1, 0);
        report(ones2 == 0, "en low s2", d2, ones2, 0);
        report(ones3 == 0, "en low s3", d3, ones3, 0);
        report(bw == 1'b1, "en low bw", 0, bw, 1);

        // BW falls on the acq-th edge after EN and stays low; EN low raises it again
        $display("tco_dsm_tb: bandwidth step");
        acq = 10'd120;
        bw_edges(200);
        report(edges == 120, "bw edges at 120", 120, edges, 120);
        count(300);
        report(!bw, "bw stays low", 120, bw, 0);
        acq = 10'd1;
        bw_edges(200);
        report(edges == 1, "bw edges at 1", 1, edges, 1);
        acq = 10'd1023;
        bw_edges(1100);
        report(edges == 1023, "bw edges at 1023", 1023, edges, 1023);
        en = 1'b0;
        #1;
        report(bw == 1'b1, "bw high again with en low", 0, bw, 1);
        acq = 10'd120;

        // every 8-bit word on every channel, two whole sequences after a restart
        $display("tco_dsm_tb: 8-bit words over 256-period sequences");
        for (word = 0; word < 256; word = word + 1) begin
            d1 = word << 9;
            d2 = (255 - word) << 9;
            d3 = ((word * 37 + 11) % 256) << 9;
            restart;
            repeat (2) begin
                count(256);
                check_exact("8-bit s1", word, ones1);
                check_exact("8-bit s2", 255 - word, ones2);
                check_exact("8-bit s3", (word * 37 + 11) % 256, ones3);
            end
        end

        // 17-bit words just above zero and just below full scale
        $display("tco_dsm_tb: 17-bit words at the ends, %0d periods", COUNTED);
        counted_run("ends", 17'd1, 17'h1FFFF, 17'd2);
        counted_run("ends swapped", 17'h1FFFF, 17'd2, 17'h1FFFE);

        // one bit set and one bit clear on each channel, for every bit
        $display("tco_dsm_tb: 17-bit walking bits, %0d periods", COUNTED);
        for (bit = 0; bit < BITS; bit = bit + 1) begin
            counted_run("walk", 17'd1 << bit, ~(17'd1 << bit), 17'h15A5B ^ (17'd1 << bit));
        end

        $display("tco_dsm_tb: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
