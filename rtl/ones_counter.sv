// Screening counter: ones of the modulator's bit stream over a 256- or 4096-cycle window, shifted out MSB first.
module ones_counter (
  input  logic clk,          // bit clock, rising edge inside DOUT's stable half
  input  logic rst_n,        // asynchronous, active low
  input  logic start,        // begins a window when idle
  input  logic window_4096,  // high 4096 cycles, low 256, taken at start
  input  logic bit_in,       // DOUT
  output logic serial_out,
  output logic serial_valid
);

  localparam int COUNT_BITS = 13;

  typedef enum logic [1:0] {IDLE, COUNT, SHIFT} state_t;

  state_t                  state;
  logic [COUNT_BITS-1:0]   ones;
  logic [COUNT_BITS-1:0]   cycle;     // cycles or bits still to go after this one
  logic [COUNT_BITS-1:0]   shifter;

  // WINDOW AND SHIFT
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      ones    <= '0;
      cycle   <= '0;
      shifter <= '0;
    end else begin
      case (state)
        IDLE: if (start) begin
          state <= COUNT;
          ones  <= '0;
          cycle <= window_4096 ? COUNT_BITS'(4095) : COUNT_BITS'(255);
        end

        COUNT: begin
          ones <= ones + COUNT_BITS'(bit_in);
          if (cycle == '0) begin
            state   <= SHIFT;
            shifter <= ones + COUNT_BITS'(bit_in);
            cycle   <= COUNT_BITS'(COUNT_BITS - 1);
          end else begin
            cycle <= cycle - 1'b1;
          end
        end

        SHIFT: begin
          shifter <= shifter << 1;
          if (cycle == '0) state <= IDLE;
          else cycle <= cycle - 1'b1;
        end

        default: state <= IDLE;
      endcase
    end
  end

  // SERIAL OUTPUT
  assign serial_out   = (state == SHIFT) & shifter[COUNT_BITS-1];
  assign serial_valid = (state == SHIFT);

endmodule
