module alfbiasref_trim_dec (
    input  logic [1:0] bank,
    input  logic [5:0] mag,
    input  logic       pd,
    output logic [2:0] key,
    output logic [5:0] magb,
    output logic       pdx,
    output logic       pdxb
);

    // bank thermometer, one keyed two-thirds unit a key
    assign key[0] = bank[0] | bank[1];
    assign key[1] = bank[1];
    assign key[2] = bank[0] & bank[1];

    // magnitude gates of the R1 chains, which the quiet rail also buffers onto the R2 chain
    assign magb = mag;

    // power-down, both senses for the analog blocks
    assign pdx = pd;
    assign pdxb = ~pd;

endmodule
