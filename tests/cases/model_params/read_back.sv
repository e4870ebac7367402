// Read back through a shipped parameter set
`timescale 1ns / 1ps
`include "sram16x16_params.svh"

module read_back;
    logic clk = 0, en = 0, we = 0, mode = 1;
    logic [3:0] address = 4'd9;
    logic [15:0] data = 16'hc3a5;
    wire [15:0] q;
    real vdd = 1.62;
    real edge_time;

    sram16x16 #(`SRAM16X16_SS, .TEMP_C(-20.0)) u_macro (.CLK(clk), .EN(en), .WE(we), .MODE(mode), .A(address),
                                                 .D(data), .Q(q), .VDD(vdd));

    always #2.5 clk = ~clk;

    // idle cycle, write, read
    initial begin
        @(negedge clk);
        @(negedge clk);
        en = 1; we = 1;
        @(negedge clk);
        we = 0;
        @(posedge clk);
        edge_time = $realtime;
        @(q);
        if (q !== 16'hc3a5)
            $fatal(1, "read %h", q);
        $display("read_back = %h after %0.4f ns", q, $realtime - edge_time);
        $finish;
    end

    initial begin
        #100;
        $fatal(1, "no read data");
    end
endmodule
