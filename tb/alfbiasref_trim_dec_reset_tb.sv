`timescale 1ns / 1ps

module alfbiasref_trim_dec_reset_tb;

    localparam logic [1:0] OPEN_BANK = 2'd1;
    localparam logic [5:0] OPEN_MAG = 6'd41;

    // driven decoder, inputs unknown until the drivers come up
    logic [1:0] bank_drive;
    logic [5:0] mag_drive;
    logic [2:0] key;
    logic [5:0] magb;
    logic [5:0] magq;

    // decoder on pulled pins, each driver released on its own enable
    logic [1:0] bank_level = '0;
    logic [5:0] mag_level = '0;
    logic [1:0] bank_enable = '0;
    logic [5:0] mag_enable = '0;
    wire [1:0] bank_pin;
    wire [5:0] mag_pin;
    logic [2:0] open_key;
    logic [5:0] open_magb;
    logic [5:0] open_magq;

    int unknown_outputs = 0;
    int open_bank_code = -1;
    int open_mag_code = -1;

    alfbiasref_trim_dec driven (
        .bank(bank_drive),
        .mag(mag_drive),
        .key(key),
        .magb(magb),
        .magq(magq)
    );

    for (genvar bit_index = 0; bit_index < 2; bit_index++) begin : bank_driver
        assign bank_pin[bit_index] = bank_enable[bit_index] ? bank_level[bit_index] : 1'bz;
    end
    for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : mag_driver
        assign mag_pin[bit_index] = mag_enable[bit_index] ? mag_level[bit_index] : 1'bz;
    end

    alfbiasref_trim_pulls #(
        .OPEN_BANK(OPEN_BANK),
        .OPEN_MAG(OPEN_MAG)
    ) pulls (
        .bank(bank_pin),
        .mag(mag_pin)
    );

    alfbiasref_trim_dec pulled (
        .bank(bank_pin),
        .mag(mag_pin),
        .key(open_key),
        .magb(open_magb),
        .magq(open_magq)
    );

    function automatic int unknown_bits(input logic [14:0] outputs);
        int count = 0;
        for (int index = 0; index < 15; index++)
            if ($isunknown(outputs[index]))
                count++;
        return count;
    endfunction

    task automatic check_known(input string name, input logic [14:0] outputs);
        int count;
        count = unknown_bits(outputs);
        if (count != 0) begin
            unknown_outputs += count;
            $display("%s: %0d unknown outputs, key=%b magb=%b magq=%b", name, count,
                     outputs[14:12], outputs[11:6], outputs[5:0]);
        end
    endtask

    // thermometer keys back to a bank code, -1 for a pattern that is not one
    function automatic int bank_from_keys(input logic [2:0] keys);
        case (keys)
            3'b000: return 0;
            3'b001: return 1;
            3'b011: return 2;
            3'b111: return 3;
            default: return -1;
        endcase
    endfunction

    initial begin
        // power-up with the pins driven
        bank_drive = 'x;
        mag_drive = 'x;
        #10;
        bank_drive = 2'd0;
        mag_drive = 6'd0;
        #10;
        check_known("power-up, driven to 0/0", {key, magb, magq});
        for (int code = 0; code < 256; code++) begin
            {bank_drive, mag_drive} = code[7:0];
            #10;
            check_known($sformatf("driven %0d/%0d", bank_drive, mag_drive), {key, magb, magq});
        end

        // every pin open from power-up
        #10;
        check_known("every pin open", {open_key, open_magb, open_magq});
        if (!$isunknown({open_key, open_magb, open_magq}) && open_magb === open_magq) begin
            open_bank_code = bank_from_keys(open_key);
            open_mag_code = open_magq;
        end

        // one pin open at a time, the others driven against their pulls
        for (int pin = 0; pin < 8; pin++) begin
            bank_level = ~OPEN_BANK;
            mag_level = ~OPEN_MAG;
            {bank_enable, mag_enable} = ~(8'd1 << pin);
            #10;
            check_known($sformatf("pin %0d open", pin), {open_key, open_magb, open_magq});
            if ({bank_pin, mag_pin} !== ({~OPEN_BANK, ~OPEN_MAG} ^ (8'd1 << pin))) begin
                $display("pin %0d open: pins read %b", pin, {bank_pin, mag_pin});
                open_bank_code = -1;
                open_mag_code = -1;
            end
        end

        $display("open_bank_code = %0d", open_bank_code);
        $display("open_mag_code = %0d", open_mag_code);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
