`timescale 1ns / 1ps

module alfbiasref_trim_dec_reset_tb;

    localparam int PINS = 9;
    localparam int OUTPUTS = 11;

    // driven decoder, inputs unknown until the drivers come up
    logic [1:0] bank_drive;
    logic [5:0] mag_drive;
    logic       pd_drive;
    logic [2:0] key;
    logic [5:0] magb;
    logic       pdx;
    logic       pdxb;

    // decoder on pulled pins, each driver released on its own enable
    logic [PINS-1:0] pin_level = '0;
    logic [PINS-1:0] pin_enable = '0;
    wire  [PINS-1:0] pin;
    logic [2:0] open_key;
    logic [5:0] open_magb;
    logic       open_pdx;
    logic       open_pdxb;
    logic [PINS-1:0] open_pins;

    int unknown_outputs = 0;
    int open_bank_code = -1;
    int open_mag_code = -1;
    int open_pd_level = -1;

    alfbiasref_trim_dec driven (
        .bank(bank_drive),
        .mag(mag_drive),
        .pd(pd_drive),
        .key(key),
        .magb(magb),
        .pdx(pdx),
        .pdxb(pdxb)
    );

    // pin order: pd, bank[1:0], mag[5:0]
    for (genvar bit_index = 0; bit_index < PINS; bit_index++) begin : driver
        assign pin[bit_index] = pin_enable[bit_index] ? pin_level[bit_index] : 1'bz;
    end

    // the pull model keeps its own defaults, so a wrong one shows in the open codes
    alfbiasref_trim_pulls pulls (
        .bank(pin[7:6]),
        .mag(pin[5:0]),
        .pd(pin[8])
    );

    alfbiasref_trim_dec pulled (
        .bank(pin[7:6]),
        .mag(pin[5:0]),
        .pd(pin[8]),
        .key(open_key),
        .magb(open_magb),
        .pdx(open_pdx),
        .pdxb(open_pdxb)
    );

    function automatic int unknown_bits(input logic [OUTPUTS-1:0] outputs);
        int count = 0;
        for (int index = 0; index < OUTPUTS; index++)
            if ($isunknown(outputs[index]))
                count++;
        return count;
    endfunction

    task automatic check_known(input string name, input logic [OUTPUTS-1:0] outputs);
        int count;
        count = unknown_bits(outputs);
        if (count != 0) begin
            unknown_outputs += count;
            $display("%s: %0d unknown outputs, key=%b magb=%b pdx=%b pdxb=%b", name, count,
                     outputs[10:8], outputs[7:2], outputs[1], outputs[0]);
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
        pd_drive = 1'bx;
        #10;
        {pd_drive, bank_drive, mag_drive} = '0;
        #10;
        check_known("power-up, driven to 0", {key, magb, pdx, pdxb});
        for (int code = 0; code < 2 ** PINS; code++) begin
            {pd_drive, bank_drive, mag_drive} = code[PINS-1:0];
            #10;
            check_known($sformatf("driven pd %0d, %0d/%0d", pd_drive, bank_drive, mag_drive),
                        {key, magb, pdx, pdxb});
        end

        // every pin open from power-up
        #10;
        open_pins = pin;
        check_known("every pin open", {open_key, open_magb, open_pdx, open_pdxb});
        if (!$isunknown({open_key, open_magb, open_pdx, open_pdxb})) begin
            open_bank_code = bank_from_keys(open_key);
            open_mag_code = open_magb;
            open_pd_level = (open_pdx === ~open_pdxb) ? open_pdx : -1;
        end

        // one pin open at a time, the others driven against their own pulls
        for (int index = 0; index < PINS; index++) begin
            pin_level = ~open_pins;
            pin_enable = ~(PINS'(1) << index);
            #10;
            check_known($sformatf("pin %0d open", index), {open_key, open_magb, open_pdx, open_pdxb});
            if (pin !== (~open_pins ^ (PINS'(1) << index))) begin
                $display("pin %0d open: pins read %b", index, pin);
                open_bank_code = -1;
                open_mag_code = -1;
                open_pd_level = -1;
            end
        end

        $display("open_bank_code = %0d", open_bank_code);
        $display("open_mag_code = %0d", open_mag_code);
        $display("open_pd_level = %0d", open_pd_level);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
