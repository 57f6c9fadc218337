"""Short Icarus tests of rx_ctrl's blocks (rtl/): the final 2:1 and its ckd -> ckw crossing over a
range of ckw delays, the offset search on known decision points (in and beyond the trim range), and
the CDR's phase detector against the Alexander vote table of lanesim/smcode.py."""
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")


def _run(tmp_path, name, src, modules):
    tb = tmp_path / f"{name}.sv"
    tb.write_text(src)
    vvp = tmp_path / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(tb)] + [os.path.join(RTL, m) for m in modules],
                   check=True, capture_output=True)
    return subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout


DESER_TB = """`timescale 1ps/1ps
module t;
  logic ckd = 0, ckw = 0, rn;
  logic [7:0] d = 0, e = 0; logic [3:0] err = 0;
  wire [15:0] wd, wx; wire [7:0] wr; wire wv;
  rx_deser u (.ckd(ckd), .ckw(ckw), .rstd_n(rn), .rstw_n(rn), .d(d), .e(e), .err(err),
              .wd(wd), .wx(wx), .wr(wr), .wvalid(wv));
  integer n = 0;
  initial begin
    #10 rn = 0; #10 rn = 1;
    repeat (%(START)d) begin #2667 ckd = 1; #2667 ckd = 0; end   // ckw's phase against the words
    repeat (80) begin
      ckd = 1;
      fork
        begin #%(DELAY)d ckw = ~ckw; end
        begin #500 n = n + 1; d = n[7:0]; e = ~n[7:0]; err = n[3:0]; end
      join_none
      #2667 ckd = 0; #2667;
    end
    $finish;
  end
  always @(posedge ckw) if (wv) $display("W %%0d %%0d %%0d %%0d", wd[7:0], wd[15:8], wx[7:0], wr[3:0]);
endmodule
"""


@pytest.mark.parametrize("delay_ps", [100, 370, 1500, 2300, 3000, 4500])
@pytest.mark.parametrize("start", [0, 1])
def test_deser_pairs_in_order(tmp_path, delay_ps, start):
    """Every ckw word holds two consecutive lane words, the earlier in the low byte, and successive
    words advance by two, for ckw delays after ckd from 0.1 to 4.5 ns (both sides of half a ckd
    period) and either ckw phase."""
    out = _run(tmp_path, "deser", DESER_TB % {"DELAY": delay_ps, "START": start}, ["rx_deser.sv"])
    rows = [list(map(int, line.split()[1:])) for line in out.splitlines() if line.startswith("W ")]
    rows = [r for r in rows if r[0] > 2]            # after the pipeline has filled
    assert len(rows) > 30
    for lo, hi, x, r in rows:
        assert hi == (lo + 1) % 256
        assert x == (~lo) & 0xFF
        assert r == lo & 0xF
    for a, b in zip(rows, rows[1:]):
        assert b[0] == (a[0] + 2) % 256


OFS_TB = """`timescale 1ns/1ps
module t;
  logic clk = 0, rn, start = 0;
  logic [15:0] wd;
  wire signed [7:0] ce, co; wire load, busy, done, fe, fo;
  rx_offset_search u (.clk(clk), .rst_n(rn), .start(start), .en(1'b1), .wvalid(1'b1), .wd(wd), .n_dec(16'd64),
                      .settle(8'd2), .ce(ce), .co(co), .load(load), .busy(busy), .done(done),
                      .fail_e(fe), .fail_o(fo));
  // a path whose decision point lies at code %(PE)d (even) and %(PO)d (odd): it decides 1 while the
  // applied code is below that point (more positive code lowers the output), a fixed pattern at it
  integer k = 0;
  function automatic logic bitof(input integer c, input integer p, input integer i);
    if (c < p) return 1'b1; else if (c > p) return 1'b0; else return i[0];
  endfunction
  always @(posedge clk) begin
    k <= k + 1;
    for (int j = 0; j < 8; j++) begin
      wd[2*j]   <= bitof(ce, %(PE)d, k + j);
      wd[2*j+1] <= bitof(co, %(PO)d, k + j + 1);
    end
  end
  always #5 clk = ~clk;
  initial begin
    wd = 0; #1 rn = 0; #1 rn = 1;
    @(negedge clk) start = 1; @(negedge clk) start = 0;
    wait (done); @(negedge clk);
    $display("R %%0d %%0d %%0d %%0d", ce, co, fe, fo);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("pe,po", [(20, -37), (-5, 44), (0, 0)])
def test_offset_search_finds_point(tmp_path, pe, po):
    out = _run(tmp_path, "ofs", OFS_TB % {"PE": pe, "PO": po}, ["rx_offset_search.sv"])
    ce, co, fe, fo = map(int, [ln for ln in out.splitlines() if ln.startswith("R ")][0].split()[1:])
    assert abs(ce - pe) <= 1 and abs(co - po) <= 1
    assert ce % 2 != 0 and co % 2 != 0         # the search ends on an odd code
    assert fe == 0 and fo == 0


@pytest.mark.parametrize("pe,po,fe_want,fo_want", [(90, 0, 1, 0), (0, -90, 0, 1)])
def test_offset_search_flags_out_of_range(tmp_path, pe, po, fe_want, fo_want):
    out = _run(tmp_path, "ofs", OFS_TB % {"PE": pe, "PO": po}, ["rx_offset_search.sv"])
    ce, co, fe, fo = map(int, [ln for ln in out.splitlines() if ln.startswith("R ")][0].split()[1:])
    assert (fe, fo) == (fe_want, fo_want)
    if fe_want:
        assert ce == 63
    if fo_want:
        assert co == -63


CDR_TB = """`timescale 1ns/1ps
module t;
  logic clk = 0, rn;
  logic [31:0] mem [0:%(N)d];
  logic [15:0] wd, wx;
  wire up, dn, pv; wire [4:0] nt, nbad; wire signed [5:0] net; wire signed [19:0] iacc;
  rx_cdr u (.clk(clk), .rst_n(rn), .en(1'b0), .clr(1'b0), .wvalid(1'b1), .wd(wd), .wx(wx),
            .kp(8'd8), .ki(8'd1), .ks(4'd4), .cyc(12'd64), .step_up(up), .step_dn(dn),
            .pd_valid(pv), .nt(nt), .net(net), .nbad(nbad), .iacc(iacc));
  always #5 clk = ~clk;
  initial begin
    $readmemh("%(MEM)s", mem);
    wd = 0; wx = 0; #1 rn = 0; #1 rn = 1;
    for (int i = 0; i < %(N)d; i++) begin
      @(negedge clk) {wx, wd} = mem[i];
      @(posedge clk) #1 $display("V %%0d %%0d %%0d", net, nt, nbad);
    end
    $finish;
  end
endmodule
"""


def test_cdr_phase_detector_matches_vote_table(tmp_path):
    """rx_cdr's early-minus-late count, transitions and bad edges of random words (and of all-early,
    all-late and constant words) equal the Alexander vote table of lanesim/smcode.py, across word
    boundaries."""
    import random
    from lanesim import smcode
    rng = random.Random(7)
    words = [(0xAAAA, 0xAAAA), (0x5555, 0xAAAA), (0xFFFF, 0xFFFF), (0x0000, 0xFFFF)]
    words += [(rng.getrandbits(16), rng.getrandbits(16)) for _ in range(60)]
    mem = tmp_path / "v.mem"
    mem.write_text("\n".join(f"{x:04x}{d:04x}" for d, x in words) + "\n")
    out = _run(tmp_path, "cdr", CDR_TB % {"N": len(words), "MEM": str(mem)}, ["rx_cdr.sv"])
    got = [list(map(int, ln.split()[1:])) for ln in out.splitlines() if ln.startswith("V ")]
    assert len(got) == len(words)
    prev_d = prev_e = 0
    for (dw, xw), (net, nt, nbad) in zip(words, got):
        d = [(dw >> k) & 1 for k in range(16)]
        e = [(xw >> k) & 1 for k in range(16)]
        assert net == smcode.alexander_word(prev_d, prev_e, d, e)
        pairs = [(prev_d, prev_e, d[0])] + [(d[k], e[k], d[k + 1]) for k in range(15)]
        assert nt == sum(1 for a, _, b in pairs if a != b)
        assert nbad == sum(1 for a, x, b in pairs if a == b and x != a)
        prev_d, prev_e = d[15], e[15]
