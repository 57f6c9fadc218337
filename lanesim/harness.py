"""cocotb harness of rx_ctrl around the link model.

Each ckd period (187.5 MHz, 5.334 ns here) the harness reads the RTL's code outputs (sign-magnitude,
decoded to signed ints), phase and quiet, asks the link model for the lane's next 8-bit word
(model.link.LinkModel.next_word) and drives d, e and err 0.5 ns after the rising edge of ckd, as the
lane changes them after ckd rises. ckw toggles 0.3 ns after every rising edge of ckd (ckd divided by
two, with the divider's delay). Register writes are applied on a rising edge of ckw.

One run is described by a case dict (run_case); its result is a dict written as JSON. This module is
the test module of lanesim.rtl.run (cocotb imports it by name inside Icarus); the link model is the
package model.
"""
import json
import os

import cocotb
from cocotb.triggers import Timer

from lanesim import smcode

CKD_PS = 5334
CKW_DELAY_PS = 300
DATA_DELAY_PS = 500

# register addresses (docs/registers.md)
A = {"CTRL": 0x01, "STATUS": 0x02, "PRBS": 0x03, "CTLE": 0x04, "T1": 0x05, "T2": 0x06, "T3": 0x07,
     "OFFE": 0x08, "OFFO": 0x09, "TH": 0x0A, "PHASE": 0x0B, "LMS": 0x0C, "SETTLE": 0x0D, "KP": 0x0E,
     "KI": 0x0F, "KS": 0x10, "C": 0x11, "LOCK": 0x12, "TMIN": 0x13, "RATIO": 0x14, "OFSN": 0x15,
     "OFSSET": 0x16, "TOOFF": 0x17, "TOCDR": 0x18, "TOADP": 0x19, "TODATA": 0x1A, "GEN": 0x1B,
     "INT": 0x1C, "RELOCK": 0x1D, "WORD": 0x1E}
STATES = ["IDLE", "OFFSET", "CDR", "ADAPT", "DATA", "FAIL"]


def _u(sig):
    v = sig.value
    if not v.is_resolvable:
        raise RuntimeError(f"{sig._name} is unknown: {v}")
    return int(v)


def _bits(v, n):
    return [(v >> i) & 1 for i in range(n)]


def _pack(bits):
    return sum((b & 1) << i for i, b in enumerate(bits))


def make_model(case):
    from model.params import load_params
    from model.link import LinkModel, Impairments
    path = case["params"]
    if not os.path.isfile(path):
        raise FileNotFoundError(f"parameter file {path} not found")
    params = load_params(path)
    imp = Impairments(**case.get("imp", {}))
    return LinkModel(params, imp, seed=int(case.get("seed", 1))), params


class Harness:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.pending = list(case.get("regs", []))       # [addr, value] written after reset
        self.we_active = False
        self.ckd_runs = not case.get("no_ckd", False)
        self.writes_on = False                          # no register writes during reset
        self.ckw = 0
        self.n_ckd = 0                                  # ckd periods since reset release
        self.codes = None
        self.raw = None
        self.phase = 0
        self.quiet = 0

    def read_outputs(self):
        d = self.dut
        raw = {k: _u(getattr(d, k)) for k in ("t1", "t2", "t3", "offe", "offo", "th", "ctle_c", "ctle_r")}
        self.raw = raw
        self.codes = smcode.decode_codes(raw)
        self.phase = _u(d.phase)
        self.quiet = _u(d.quiet)

    def status(self):
        d = self.dut
        return {"locked": _u(d.locked), "cal_done": _u(d.cal_done), "cal_fail": _u(d.cal_fail),
                "prbs_err": _u(d.prbs_err), "word_valid": _u(d.word_valid)}

    async def reg_read(self, addr):
        if self.we_active:
            raise RuntimeError("register read during a write")
        self.dut.reg_addr.value = addr
        await Timer(1, "ps")
        return _u(self.dut.reg_rdata)

    def queue_write(self, addr, value):
        self.pending.append([addr, value])

    async def reset(self, periods=8):
        d = self.dut
        d.rst_n.value = 0
        d.ckd.value = 0
        d.ckw.value = 0
        d.d.value = 0
        d.e.value = 0
        d.err.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        d.reg_we.value = 0
        for _ in range(periods):
            await self.ckd_period(drive=False)
        d.rst_n.value = 1
        self.n_ckd = 0
        self.state0 = (await self.reg_read(A["STATUS"])) & 7
        # the ckw domain leaves reset two ckw edges after rst_n rises (reset synchroniser): register
        # writes start after that; the UI count runs from the release of rst_n
        for _ in range(6):
            await self.ckd_period(drive=False)
        self.writes_on = True

    async def ckd_period(self, drive=True, word_fn=None):
        """One ckd period: rising edge, ckw toggle, outputs read, next word driven, falling edge.
        word_fn(h) returns (d8, e8, err4) as ints, or None for no drive. With the case's no_ckd, ckd stays low
        (ckw still toggles)."""
        d = self.dut
        if self.ckd_runs:
            d.ckd.value = 1
        await Timer(CKW_DELAY_PS, "ps")
        self.ckw ^= 1
        d.ckw.value = self.ckw
        await Timer(DATA_DELAY_PS - CKW_DELAY_PS, "ps")
        if self.ckw == 1 and self.we_active:
            d.reg_we.value = 0
            self.we_active = False
        if self.ckw == 0 and self.pending and not self.we_active and self.writes_on:
            addr, val = self.pending.pop(0)
            d.reg_addr.value = addr
            d.reg_wdata.value = val
            d.reg_we.value = 1
            self.we_active = True
        if drive and word_fn is not None:
            if self.ckw == 1:
                self.read_outputs()      # codes, phase and quiet change only at ckw's rising edge
            w = word_fn(self)
            if w is not None:
                d.d.value, d.e.value, d.err.value = w
        await Timer(CKD_PS // 2 - DATA_DELAY_PS, "ps")
        d.ckd.value = 0
        await Timer(CKD_PS - CKD_PS // 2, "ps")
        self.n_ckd += 1


async def run_case(dut, case):
    """Run one case from reset; returns the result dict. Case keys:
    params (JSON path), imp (Impairments keywords), seed, ckd_limit (ckd periods after reset release),
    regs ([[addr, value], ...] written after reset), restart (bool: write CTRL.restart after regs),
    source: "model" (default) or "prbs" (the harness's own PRBS7 on d, e = d, err = 0, no model),
    const_after_quiet: feed d = e = all ones once quiet has fallen (no transitions),
    const_after_done: same once cal_done has risen (lock loss in DATA),
    quiet_forever: the model's input stays quiet (noise and offsets only) whatever the RTL asks,
    err_random_in_adapt: once ADAPT is entered, err is a seeded coin toss unrelated to the data
    (the taps cannot settle), no_ckd: ckd never toggles (no words reach the logic),
    flips: list of ckd period indices at which one data bit (bit flip_bit) is inverted (source prbs),
    stop: "done" (stop post_words words after cal_done and locked), "fail", "never",
    post_words: words after the stop event, trace: keep codes and phase per word,
    phase_err_after_lock_words: collect model phase errors over this many words after lock,
    ctle_from_params (default True): when the parameter set was simulated at a CTLE code other than
    the RTL's reset value, the harness writes that code to the CTLE register and restarts training
    (the model is given its own code until the write lands); the result says so (ctle_written)."""
    h = Harness(dut, case)
    model = None
    source = case.get("source", "model")
    ctle_want = None
    if source == "model":
        model, params = make_model(case)
        ctle_want = (int(params.ctle_c), int(params.ctle_r))
    await h.reset()
    h.read_outputs()
    ctle_written = False
    if ctle_want is not None and case.get("ctle_from_params", True) and \
            (h.codes["ctle_c"], h.codes["ctle_r"]) != ctle_want:
        # the parameter set was simulated at another CTLE code: write it, then restart training
        h.pending.insert(0, [A["CTLE"], ctle_want[0] | (ctle_want[1] << 4)])
        case = dict(case, restart=True)
        ctle_written = True
    res_ctle = {"ctle_written": ctle_written}
    if case.get("restart"):
        h.queue_write(A["CTRL"], 0x0001 | (0x0004 if case.get("auto", True) else 0) | 0x0010)
    limit = int(case["ckd_limit"])
    stop = case.get("stop", "done")
    post_words = int(case.get("post_words", 0))
    flips = set(int(x) for x in case.get("flips", []))
    flip_bit = int(case.get("flip_bit", 3))
    trace = bool(case.get("trace", False))
    res = {"train_ui": None, "train_ckd": None, "fail_ckd": None, "first_lock_ckd": None,
           "done_ckd": None, "lock_drops_after_done": 0, "states": [], "trace": [],
           "phase_errors_ui": [], "flips_applied": 0, "prbs_err_at_done": None}
    prbs_state = [0x7F]
    stop_at = None
    last_state = h.state0
    res["states"].append([0, STATES[h.state0] if h.state0 < 6 else str(h.state0)])
    was_locked_after_done = False
    phase_err_words = int(case.get("phase_err_after_lock_words", 0))
    collected = [0]
    const_now = [False]
    import random as _random
    coin = _random.Random(int(case.get("seed", 1)) + 1000)
    coin_on = [False]
    quiet_forever = bool(case.get("quiet_forever", False))

    def word_fn(hh):
        if const_now[0]:
            return (0xFF, 0xFF, 0x0)
        if source == "prbs":
            bits, prbs_state[0] = smcode.prbs7(8, prbs_state[0])
            v = _pack(bits)
            if hh.n_ckd in flips:
                v ^= (1 << flip_bit)
                res["flips_applied"] += 1
            return (v, _pack(bits), 0)
        codes = hh.codes
        if ctle_written and (codes["ctle_c"], codes["ctle_r"]) != ctle_want:
            # until the CTLE write has landed, the model keeps its own code
            codes = {k: v for k, v in codes.items() if k not in ("ctle_c", "ctle_r")}
        w = model.next_word(codes, hh.phase, bool(hh.quiet) or quiet_forever)
        if res["done_ckd"] is not None and collected[0] < 8 * phase_err_words:
            pe = model.sampling_phase_error_ui()
            res["phase_errors_ui"].extend(float(x) for x in pe)
            collected[0] += len(pe)
        errv = _pack(w.err)
        if coin_on[0]:
            errv = coin.getrandbits(4)
        return (_pack(w.d), _pack(w.e), errv)

    # first read after reset
    h.read_outputs()
    for n in range(limit):
        await h.ckd_period(drive=True, word_fn=word_fn)
        if h.ckw == 1:
            st = h.status()
            state = (await h.reg_read(A["STATUS"])) & 7 if not h.we_active else last_state
            if state != last_state and state is not None:
                res["states"].append([h.n_ckd, STATES[state] if state < 6 else str(state)])
                last_state = state
                if case.get("err_random_in_adapt") and state == 3:
                    coin_on[0] = True
            if case.get("const_after_quiet") and not h.quiet and res["states"] and \
                    any(s[1] == "CDR" for s in res["states"]):
                const_now[0] = True
            if st["locked"] and res["first_lock_ckd"] is None:
                res["first_lock_ckd"] = h.n_ckd
            if st["cal_done"] and st["locked"] and res["train_ckd"] is None:
                res["train_ckd"] = h.n_ckd
                res["train_ui"] = smcode.ckd_to_ui(h.n_ckd)
                res["done_ckd"] = h.n_ckd
                res["prbs_err_at_done"] = st["prbs_err"]
                was_locked_after_done = True
                if case.get("const_after_done"):
                    const_now[0] = True
                if stop == "done":
                    stop_at = h.n_ckd + 2 * post_words
            if res["done_ckd"] is not None:
                if was_locked_after_done and not st["locked"]:
                    res["lock_drops_after_done"] += 1
                was_locked_after_done = bool(st["locked"])
            if st["cal_fail"] and res["fail_ckd"] is None:
                res["fail_ckd"] = h.n_ckd
                if stop == "fail":
                    stop_at = h.n_ckd + 2 * post_words
            if trace:
                res["trace"].append([h.n_ckd, h.codes["t1"], h.codes["t2"], h.codes["t3"], h.codes["th"],
                                     h.codes["offe"], h.codes["offo"], h.phase, st["locked"]])
            if stop_at is not None and h.n_ckd >= stop_at:
                break
    h.read_outputs()
    st = h.status()
    res.update(st)
    res["codes"] = dict(h.codes)
    res["phase"] = h.phase
    res["ckd_run"] = h.n_ckd
    res.update(res_ctle)
    res["status_reg"] = await h.reg_read(A["STATUS"])
    res["relocks"] = await h.reg_read(A["RELOCK"])
    res["cdr_int"] = await h.reg_read(A["INT"])
    if model is not None:
        res["bits_sent"] = int(model.bits_sent())
        if case.get("offset_probe"):
            res["offset_probe"] = offset_probe(model, res["codes"])
    return res


def offset_probe(model, codes, n_words=32):
    """After a run: with the input quiet, taps and threshold 0, the fraction of ones of each data path
    with its trimmed offset code moved by -2 and by +2 (the model used from here on, its state having
    no further use). A trim that put the path's decision point within c-1..c+1 gives more than half
    ones at c-2 and fewer than half at c+2 (a larger code lowers the output)."""
    out = {}
    for dc in (-2, 2):
        c = dict(codes, t1=0, t2=0, t3=0, th=0)
        c["offe"] = max(-63, min(63, codes["offe"] + dc))
        c["offo"] = max(-63, min(63, codes["offo"] + dc))
        ne = no = 0
        for _ in range(n_words):
            w = model.next_word(c, 0, True)
            ne += sum(w.d[0::2])
            no += sum(w.d[1::2])
        out[str(dc)] = [ne / (4.0 * n_words), no / (4.0 * n_words)]
    return out


@cocotb.test()
async def case_from_env(dut):
    """Runs the case named by $RX_CASE (a JSON file) and writes the result to $RX_RESULT."""
    with open(os.environ["RX_CASE"]) as f:
        case = json.load(f)
    res = await run_case(dut, case)
    with open(os.environ["RX_RESULT"], "w") as f:
        json.dump(res, f)
