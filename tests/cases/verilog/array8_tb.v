`timescale 1ns/1ps
module array8_tb;
    // periphery drive of each line, z where released
    reg [7:0] periphery_bl;
    reg [7:0] periphery_blb;
    reg [7:0] word;
    reg vdd;
    reg vss;
    wire [7:0] bl;
    wire [7:0] blb;
    assign bl = periphery_bl;
    assign blb = periphery_blb;

    reg [7:0] seen_bl;
    reg [7:0] seen_blb;
    reg [127:0] rows_seen;
    reg [7:0] pattern;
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

    // cell r, c holds (r + c) mod 2
    function [7:0] checkerboard;
        input integer row;
        checkerboard = row % 2 ? 8'b01010101 : 8'b10101010;
    endfunction

    // data with an unknown value in one column
    function [7:0] marked;
        input [7:0] data;
        input integer column;
        begin
            marked = data;
            marked[column] = 1'bx;
        end
    endfunction

    task check;
        input [8*32-1:0] name;
        input [127:0] got;
        input [127:0] expected;
        begin
            if (got === expected) begin
                passed = passed + 1;
                $display("check %0s pass", name);
            end else begin
                failed = failed + 1;
                $display("check %0s fail got %h expected %h", name, got, expected);
            end
        end
    endtask

    task precharge;
        begin
            periphery_bl = 8'hff;
            periphery_blb = 8'hff;
            #1;
        end
    endtask

    task write_row;
        input integer row;
        input [7:0] data;
        begin
            precharge;
            periphery_bl = data;
            periphery_blb = ~data;
            #1 word[row] = 1'b1;
            #2 word[row] = 1'b0;
            #1 precharge;
        end
    endtask

    // released before the word line rises
    task read_row;
        input integer row;
        begin
            precharge;
            periphery_bl = 8'bz;
            periphery_blb = 8'bz;
            #1 word[row] = 1'b1;
            #1 seen_bl = bl;
            seen_blb = blb;
            #1 word[row] = 1'b0;
            #1 precharge;
        end
    endtask

    // word line raised on the precharged pairs, which are released after
    task read_row_late;
        input integer row;
        begin
            precharge;
            word[row] = 1'b1;
            #1 periphery_bl = 8'bz;
            periphery_blb = 8'bz;
            #1 seen_bl = bl;
            seen_blb = blb;
            #1 word[row] = 1'b0;
            #1 precharge;
        end
    endtask

    initial begin
        passed = 0;
        failed = 0;
        word = 8'b0;
        periphery_bl = 8'bz;
        periphery_blb = 8'bz;
        #1 vdd = 1'b1;
        vss = 1'b0;
        #1 check("idle_released", {blb, bl}, {16{1'bz}});

        // checkerboard, then its inverse
        for (row = 0; row < 8; row = row + 1)
            write_row(row, checkerboard(row));
        for (row = 0; row < 8; row = row + 1) begin
            read_row(row);
            digit = "0" + row;
            check({"checkerboard_row", digit}, {seen_blb, seen_bl}, {~checkerboard(row), checkerboard(row)});
        end
        periphery_bl = 8'bz;
        periphery_blb = 8'bz;
        #1 check("idle_after_reads", {blb, bl}, {16{1'bz}});
        for (row = 0; row < 8; row = row + 1)
            write_row(row, ~checkerboard(row));
        for (row = 0; row < 8; row = row + 1) begin
            read_row_late(row);
            digit = "0" + row;
            check({"inverse_row", digit}, {seen_blb, seen_bl}, {checkerboard(row), ~checkerboard(row)});
        end

        // word line 2 falls as word line 3 rises, on released pairs
        precharge;
        periphery_bl = 8'bz;
        periphery_blb = 8'bz;
        #1 word[2] = 1'b1;
        #1 word = 8'b00001000;
        #1 check("switch_reads_row3", {blb, bl}, {checkerboard(3), ~checkerboard(3)});
        word = 8'b0;
        #1 read_row(3);
        check("switch_keeps_row3", {seen_blb, seen_bl}, {checkerboard(3), ~checkerboard(3)});

        // two raised word lines
        precharge;
        periphery_bl = 8'bz;
        periphery_blb = 8'bz;
        #1 word = 8'b00000011;
        #1 check("two_word_lines_drive_x", {blb, bl}, {16{1'bx}});
        word = 8'b0;
        #1 read_row(0);
        check("two_word_lines_row0_x", {seen_blb, seen_bl}, {16{1'bx}});
        read_row(1);
        check("two_word_lines_row1_x", {seen_blb, seen_bl}, {16{1'bx}});
        read_row(2);
        check("two_word_lines_keep_row2", {seen_blb, seen_bl}, {checkerboard(2), ~checkerboard(2)});

        // BL0 driven and BLB0 released, the other pairs precharged
        precharge;
        periphery_blb[0] = 1'bz;
        #1 word[2] = 1'b1;
        #2 word[2] = 1'b0;
        #1 read_row(2);
        check("one_line_released", {seen_blb, seen_bl}, {marked(checkerboard(2), 0), marked(~checkerboard(2), 0)});

        // pair 1 at 0 and 0, the other pairs precharged
        precharge;
        periphery_bl[1] = 1'b0;
        periphery_blb[1] = 1'b0;
        #1 word[3] = 1'b1;
        #2 word[3] = 1'b0;
        #1 read_row(3);
        check("pair_low", {seen_blb, seen_bl}, {marked(checkerboard(3), 1), marked(~checkerboard(3), 1)});

        // pair 2 driven against the read of row 5
        precharge;
        periphery_bl = 8'bz;
        periphery_blb = 8'bz;
        #1 word[5] = 1'b1;
        pattern = ~checkerboard(5);
        #1 periphery_bl[2] = ~pattern[2];
        periphery_blb[2] = pattern[2];
        #1 check("conflict_drives_x", {blb[2], bl[2]}, 2'bxx);
        word[5] = 1'b0;
        #1 read_row(5);
        check("conflict_row5", {seen_blb, seen_bl}, {marked(checkerboard(5), 2), marked(~checkerboard(5), 2)});

        // word line 6 unknown on the precharged pairs
        precharge;
        word[6] = 1'bx;
        #1 check("unknown_word_line_drives_x", {blb, bl}, {16{1'bx}});
        word[6] = 1'b0;
        #1 read_row(6);
        check("unknown_word_line_row6_x", {seen_blb, seen_bl}, {16{1'bx}});

        // supply off with word line 4 up on released pairs
        precharge;
        periphery_bl = 8'bz;
        periphery_blb = 8'bz;
        #1 word[4] = 1'b1;
        #1 vdd = 1'b0;
        #1 check("supply_off_released", {blb, bl}, {16{1'bz}});
        word[4] = 1'b0;
        #1 vdd = 1'b1;
        #1 rows_seen = 128'b0;
        for (row = 0; row < 8; row = row + 1) begin
            read_row(row);
            rows_seen = {rows_seen[111:0], seen_blb, seen_bl};
        end
        check("supply_off_cells_x", rows_seen, {128{1'bx}});
        write_row(7, checkerboard(7));
        read_row(7);
        check("supply_on_write_row7", {seen_blb, seen_bl}, {~checkerboard(7), checkerboard(7)});

        $display("checks %0d passed %0d failed", passed, failed);
        $finish(0);
    end
endmodule
