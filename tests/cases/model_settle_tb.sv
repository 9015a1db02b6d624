// Prints the amplifier model's settling and static error for hand-computed cases.

module model_settle_tb;

  ota_model #(.NAME("ota1")) amplifier ();

  initial begin
    wait (amplifier.ready);
    $display("up_slewing = %.9f", amplifier.settle(0.9, 1.2, 60e-9));
    $display("down_slewing = %.9f", amplifier.settle(1.2, 0.9, 60e-9));
    $display("up_slew_only = %.9f", amplifier.settle(0.9, 1.2, 30e-9));
    $display("small_step = %.9f", amplifier.settle(0.9, 0.92, 20e-9));
    $display("error_at_1v = %.9e", amplifier.input_error(1.0));
    $display("error_at_0p5v = %.9e", amplifier.input_error(0.5));
    $finish;
  end

endmodule
