// Feedback counter in the fb domain

module txclk_fb_count (
    input  logic        fb,
    input  logic        rst_n,
    output logic [10:0] gray
);

    logic       half;
    logic [9:0] count;
    logic [9:0] next;
    logic       parity;

    assign next = count + 10'd1;

    // The Gray code of fb's falling edges, 2 x count + half: its upper ten bits are count's Gray code, and its lowest
    // bit, half ^ count[0], turns on the edges where half rises, while count moves on the others. One bit changes
    // on each edge.
    assign gray[0] = parity;

    // Halve fb on its falling edge, so that a count never moves on an fb edge that lines up with ref
    always_ff @(negedge fb or negedge rst_n) begin
        if (!rst_n) begin
            half       <= 1'b0;
            count      <= '0;
            gray[10:1] <= '0;
            parity     <= 1'b0;
        end else begin
            half <= !half;
            if (half) begin
                count      <= next;
                gray[10:1] <= next ^ (next >> 1);
            end else begin
                parity <= !parity;
            end
        end
    end

endmodule
