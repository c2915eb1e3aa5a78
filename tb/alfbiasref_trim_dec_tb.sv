`timescale 1ns / 1ps

module alfbiasref_trim_dec_tb;

    logic [1:0] bank;
    logic [5:0] mag;
    logic       pd;
    logic [2:0] key;
    logic [5:0] magb;
    logic       pdx;
    logic       pdxb;

    int failures = 0;
    int checks = 0;

    alfbiasref_trim_dec dut (
        .bank(bank),
        .mag(mag),
        .pd(pd),
        .key(key),
        .magb(magb),
        .pdx(pdx),
        .pdxb(pdxb)
    );

    // reference: the bank code counts the keys that are on (K = 7 + code),
    // and the keys turn on from key[0] upwards
    function automatic logic [2:0] expected_key(input logic [1:0] code);
        logic [2:0] pattern;
        for (int index = 0; index < 3; index++)
            pattern[index] = (code > index);
        return pattern;
    endfunction

    task automatic compare(input string name, input logic [5:0] actual, input logic [5:0] expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("mismatch bank=%0d mag=%0d pd=%b %s: got %b, expected %b", bank, mag, pd, name, actual,
                     expected);
        end
    endtask

    initial begin
        for (int pd_level = 0; pd_level < 2; pd_level++) begin
            for (int bank_code = 0; bank_code < 4; bank_code++) begin
                for (int mag_code = 0; mag_code < 64; mag_code++) begin
                    pd = pd_level[0];
                    bank = bank_code[1:0];
                    mag = mag_code[5:0];
                    #10;
                    compare("key", {3'b000, key}, {3'b000, expected_key(bank)});
                    compare("magb", magb, mag);
                    compare("pd", {4'b0000, pdx, pdxb}, {4'b0000, pd, !pd});
                end
            end
        end

        // a bench that checked too little must not pass
        if (checks != 2 * 4 * 64 * 3) begin
            $display("expected %0d checks, made %0d", 2 * 4 * 64 * 3, checks);
            failures++;
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
