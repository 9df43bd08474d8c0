// Truth table bench for {{cell}}
`timescale 1ns / 1ps

module truth_table_bench;
    reg [{{input_width}}-1:0] state_bits;
    wire [{{output_width}}-1:0] output_bits;
    integer state;
    integer index;

    {{cell}} dut (
{{connections}}
    );

    // Bit i of the state drives input i
    initial begin
        for (state = 0; state < {{state_count}}; state = state + 1) begin
            state_bits = state;
            #1;
            $write("@@truth %0d", state);
            for (index = 0; index < {{output_width}}; index = index + 1)
                $write(" %b", output_bits[index]);
            $write("\n");
        end
        $finish;
    end
endmodule
