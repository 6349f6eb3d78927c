`timescale 1ns/1ps
module array8_wrong_tb;
    // A bench with a wrong expectation: it writes the inverse of the
    // checkerboard and expects the checkerboard back, so that every check
    // fails.
    reg [7:0] periphery_bl;
    reg [7:0] periphery_blb;
    reg [7:0] word;
    reg vdd;
    reg vss;
    wire [7:0] bl;
    wire [7:0] blb;
    assign bl = periphery_bl;
    assign blb = periphery_blb;

    reg [7:0] digit;
    integer row;
    integer passed;
    integer failed;

    sram6t_array8 array (
        .BL0(bl[0]), .BLB0(blb[0]), .BL1(bl[1]), .BLB1(blb[1]),
        .BL2(bl[2]), .BLB2(blb[2]), .BL3(bl[3]), .BLB3(blb[3]),
        .BL4(bl[4]), .BLB4(blb[4]), .BL5(bl[5]), .BLB5(blb[5]),
        .BL6(bl[6]), .BLB6(blb[6]), .BL7(bl[7]), .BLB7(blb[7]),
        .WL0(word[0]), .WL1(word[1]), .WL2(word[2]), .WL3(word[3]),
        .WL4(word[4]), .WL5(word[5]), .WL6(word[6]), .WL7(word[7]),
        .VDD(vdd), .VSS(vss));

    function [7:0] checkerboard;
        input integer row;
        checkerboard = row % 2 ? 8'b01010101 : 8'b10101010;
    endfunction

    initial begin
        passed = 0;
        failed = 0;
        word = 8'b0;
        periphery_bl = 8'hff;
        periphery_blb = 8'hff;
        #1 vdd = 1'b1;
        vss = 1'b0;

        // inverse written
        for (row = 0; row < 8; row = row + 1) begin
            #1 periphery_bl = ~checkerboard(row);
            periphery_blb = checkerboard(row);
            #1 word[row] = 1'b1;
            #1 word[row] = 1'b0;
            #1 periphery_bl = 8'hff;
            periphery_blb = 8'hff;
        end

        // checkerboard expected
        for (row = 0; row < 8; row = row + 1) begin
            #1 periphery_bl = 8'bz;
            periphery_blb = 8'bz;
            #1 word[row] = 1'b1;
            digit = "0" + row;
            #1 if ({blb, bl} === {~checkerboard(row), checkerboard(row)}) begin
                passed = passed + 1;
                $display("check checkerboard_row%0s pass", digit);
            end else begin
                failed = failed + 1;
                $display("check checkerboard_row%0s fail got %h expected %h", digit, {blb, bl},
                    {~checkerboard(row), checkerboard(row)});
            end
            word[row] = 1'b0;
            #1 periphery_bl = 8'hff;
            periphery_blb = 8'hff;
        end

        $display("checks %0d passed %0d failed", passed, failed);
        $finish(0);
    end
endmodule
