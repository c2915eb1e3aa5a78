// weak pulls of the open pins, which are analog devices in the circuit
module alfbiasref_trim_pulls #(
    parameter logic [1:0] OPEN_BANK = 2'd1,
    parameter logic [5:0] OPEN_MAG = 6'd41,
    parameter logic OPEN_PD = 1'b0
) (
    inout wire [1:0] bank,
    inout wire [5:0] mag,
    inout wire pd
);

    for (genvar bit_index = 0; bit_index < 2; bit_index++) begin : bank_pull
        if (OPEN_BANK[bit_index]) begin : up
            pullup (bank[bit_index]);
        end else begin : down
            pulldown (bank[bit_index]);
        end
    end

    for (genvar bit_index = 0; bit_index < 6; bit_index++) begin : mag_pull
        if (OPEN_MAG[bit_index]) begin : up
            pullup (mag[bit_index]);
        end else begin : down
            pulldown (mag[bit_index]);
        end
    end

    if (OPEN_PD) begin : pd_up
        pullup (pd);
    end else begin : pd_down
        pulldown (pd);
    end

endmodule
