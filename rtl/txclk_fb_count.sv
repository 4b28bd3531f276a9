// Feedback counter in the fb domain

module txclk_fb_count (
    input  logic       fb,
    input  logic       rst_n,
    output logic [9:0] gray
);

    logic       half;
    logic [9:0] count;
    logic [9:0] next;

    assign next = count + 10'd1;

    // Halve fb on its falling edge, so that a count never moves on an fb edge that lines up with ref
    always_ff @(negedge fb or negedge rst_n) begin
        if (!rst_n) begin
            half  <= 1'b0;
            count <= '0;
            gray  <= '0;
        end else begin
            half <= !half;
            if (half) begin
                count <= next;
                gray  <= next ^ (next >> 1);
            end
        end
    end

endmodule
