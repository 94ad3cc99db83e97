module bus (
    input  wire gate_a,
    input  wire gate_b,
    input  wire data_a,
    input  wire data_b,
    input  wire sel,
    output wire out
);
    logic held_a;
    logic held_b;
    wire  shared;

    always_latch
        if (gate_a)
            held_a = data_a;

    always_latch
        if (gate_b)
            held_b = data_b;

    assign shared = sel ? held_a : 1'bz;
    assign shared = sel ? 1'bz : held_b;

    assign out = ~shared;
endmodule
