// ---------------------------------------------------------------------------
// tb_ref_case.sv  The logic bench's reference fed from a sample file
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// +seq=PATH: one sample a line, "en cal_en hit rst pwr ready dac" in binary (dac 6 bits),
// as tb_logic's +dump writes them.
module tb_ref_case;

  logic       smp, en, cal_en, hit, rst, pwr, ready;
  logic [5:0] dac;

  logic_ref u_ref (.*);

  string path, line;
  int    fd, n, lines;

  initial begin
    smp = 1'b0;
    if (!$value$plusargs("seq=%s", path)) $fatal(1, "tb_ref_case: no +seq=");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb_ref_case: cannot open %s", path);
    u_ref.scenario = path;
    lines = 0;
    while ($fgets(line, fd) > 0) begin
      lines++;
      while (line.len() > 0 && line[line.len() - 1] <= " ") line = line.substr(0, line.len() - 2);
      n = $sscanf(line, "%b %b %b %b %b %b %b", en, cal_en, hit, rst, pwr, ready, dac);
      // %b stops at the first other character: the line must hold the seven fields alone
      if (n != 7 || line.len() != 18)
        $fatal(1, "tb_ref_case: %s line %0d unreadable: %s", path, lines, line);
      #1 smp = 1'b1;
      #1 smp = 1'b0;
      #8;
    end
    $fclose(fd);
    if (lines == 0) $fatal(1, "tb_ref_case: %s holds no samples", path);
    // the reference takes the last sample on smp's rise; let it run
    #1;
    u_ref.finish();
    $display("samples = %0d", lines);
    $display("wakes = %0d", u_ref.wakes);
    $display("aborted = %0d", u_ref.aborted);
    $display("reset_decisions = %0d", u_ref.reset_decisions);
    $display("search = %0d", u_ref.search_result);
    $display("code = %0d", u_ref.final_code);
    $display("failures = %0d", u_ref.failures);
    $finish;
  end

endmodule
