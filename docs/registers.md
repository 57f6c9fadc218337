# rx_ctrl registers

The register map of the lane's logic (rtl/rx_regs.sv). Port: `reg_addr[5:0]` (64 word addresses),
`reg_wdata[15:0]`, `reg_we`, `reg_rdata[15:0]`. A write takes place on the rising edge of `ckw` while
`reg_we` is high; `reg_rdata` is a combinational read of `reg_addr`. Unlisted addresses read 0 and
ignore writes; unlisted bits read 0. RO = read only, W1P = write 1 for a one-cycle pulse (reads 0).
All counts of time are in words (ckw cycles, 16 UI, 10.67 ns). The ckw domain leaves reset two ckw
edges after `rst_n` rises (reset synchroniser): writes in those two cycles are lost.

## Codes (sign-magnitude as on the lane's ports: top bit sign, 1 = negative; bit 0 = LSB of the magnitude)

| Addr | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x04 | CTLE | [2:0] ctle_c, [5:4] ctle_r | c = 5, r = 2 | CTLE capacitor and degeneration codes (unsigned, 0 = flattest); the reset value equalises the 15 dB trace and leaves boost for a lossier one. The reset value is the localparam pair `CTLE_C_RESET` / `CTLE_R_RESET` at the top of rtl/rx_ctrl.sv, the one place where it is set. No engine changes it. |
| 0x05 | T1 | [6:0] code, [15] override | 0 | tap 1, magnitude 0..63 |
| 0x06 | T2 | [5:0] code, [15] override | 0 | tap 2, magnitude 0..31 |
| 0x07 | T3 | [5:0] code, [15] override | 0 | tap 3, magnitude 0..31 |
| 0x08 | OFFE | [6:0] code, [15] override | 0 | even data path offset DAC, magnitude 0..63 |
| 0x09 | OFFO | [6:0] code, [15] override | 0 | odd data path offset DAC, magnitude 0..63 |
| 0x0A | TH | [6:0] code, [15] override | 0 | error-sampler threshold, magnitude 0..63 |
| 0x0B | PHASE | [6:0] phase, [15] override | 0 | sampling phase, 1/64 UI a step over the 2 UI clock period, wraps mod 128 |

Every code reads back the value on the lane's port (the tap and threshold ports read 0 during the offset
search, while the register keeps its value). A write loads the code and its override bit; with the
override set, no engine (offset search, LMS, CDR, training start) changes that code, so a written code
stays applied. With the override clear, the written value is where the engine starts from. At the start
of training (OFFSET entry) the non-overridden t1 t2 t3 th are cleared to 0 and the offset search starts
offe and offo at 0.

## Control and status

| Addr | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | ID | [15:0] | 0x1A01 | RO identification |
| 0x01 | CTRL | [0] restart (W1P), [1] prbs_clr (W1P), [2] auto_start, [3] prbs_src, [4] prbs_gen_en | 0x0014 | restart: training from IDLE; prbs_clr: clear the PRBS7 count; auto_start 1: training starts by itself after reset; prbs_src 0: the checker checks the recovered word, 1: the generator's word (loopback); prbs_gen_en: run the PRBS7 generator |
| 0x02 | STATUS | [2:0] state, [3] cal_done, [4] cal_fail, [5] locked, [6] settled, [7] prbs_sync, [12:8] cause, [13] quiet, [14] th_sat | - | RO. state: 0 IDLE, 1 OFFSET, 2 CDR, 3 ADAPT, 4 DATA, 5 FAIL. cause (set on entering FAIL, cleared by restart): bit 0 off_range (an offset beyond the trim range), 1 off_timeout, 2 cdr_timeout, 3 adapt_timeout, 4 no_words (IDLE time-out). th_sat: the threshold code is at +-63, the end of its range (the error samples then carry no information on the data level and the tap adaptation loses its reference) |
| 0x03 | PRBS_ERR | [15:0] | 0 | RO PRBS7 checker count (saturates at 65535), cleared on entering DATA and by prbs_clr; same as the `prbs_err` port |
| 0x1B | PRBS_GEN | [15:0] | - | RO the generator's present word (earliest bit in bit 0) |
| 0x1C | CDR_INT | [15:0] | 0 | RO integral accumulator of the CDR, bits [19:4] (signed) |
| 0x1D | RELOCK | [7:0] | 0 | RO count of re-acquisitions (DATA -> CDR after lock loss), saturating; cleared by restart |
| 0x1E | WORD | [15:0] | 0 | RO the latest recovered word, as on the `word` port |

## Training, adaptation and CDR settings

| Addr | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x0C | LMS | [3:0] u, [7:4] rate, [11:8] dz | u = 1, rate = 4, dz = 2 | sign-sign LMS: step u LSB per update; one update every 2^rate words (rate 0..10; larger acts as 10); dead zone: a code steps only when 8 abs(vote sum) > dz x (eligible votes of the block), dz in eighths (0: plain sign-sign) |
| 0x0D | SETTLE | [3:0] sw, [11:8] tol | sw = 4, tol = 1 | settle rule: windows of 2^sw updates (sw 0..7); settled when every code's mean over a window is within tol LSB of its mean over the window before |
| 0x0E | CDR_KP | [7:0] | 8 | proportional gain K_P (votes times K_P into the cyclic accumulator) |
| 0x0F | CDR_KI | [7:0] | 1 | integral gain K_I (votes times K_I into the integral accumulator) |
| 0x10 | CDR_KS | [3:0] | 4 | integral scaling: the integral accumulator shifted right by KS enters the cyclic accumulator each word |
| 0x11 | CDR_C | [11:0] | 64 | cycle C of the cyclic accumulator (one phase step per cycle; 0 reads as 1) |
| 0x12 | LOCK | [7:0] win, [11:8] n_in, [15:12] n_out | win 64, n_in 2, n_out 4 | lock detector: window of win words; locked after n_in passing windows in a row, unlocked after n_out failing windows in a row |
| 0x13 | LOCK_TMIN | [15:0] | 128 | fewest transitions in a window for it to pass |
| 0x14 | LOCK_RATIO | [3:0] nr, [7:4] br | nr 4, br 2 | a window passes when 8 abs(early - late) <= nr x transitions and 8 x bad edges <= br x transitions |
| 0x15 | OFS_N | [15:0] | 64 | decisions counted per path and search step (rounded up to a multiple of 8, at least 8) |
| 0x16 | OFS_SETTLE | [7:0] | 4 | words waited after each offset code change before counting |
| 0x17 | TO_OFFSET | [15:0] | 1024 | OFFSET time-out (words) |
| 0x18 | TO_CDR | [15:0] | 2048 | CDR acquisition time-out (words) |
| 0x19 | TO_ADAPT | [15:0] | 6144 | ADAPT time-out (words) |
| 0x1A | TO_DATA | [15:0] | 256 | DATA: words out of lock before re-acquisition |

## Training sequence

| State | Does | Leaves | Time-out (reset value) |
|---|---|---|---|
| IDLE | waits for words after reset or restart | to OFFSET (auto_start or restart) | 255 words without words -> FAIL (no_words), fixed |
| OFFSET | quiet = 1, taps and threshold outputs 0, binary offset search of both paths (steps 32 .. 1, then a final count) | to CDR; to FAIL (off_range) when a path ends at +-63 still on the same side | TO_OFFSET 1024 -> FAIL (off_timeout) |
| CDR | bang-bang CDR on, accumulators cleared | to ADAPT when locked | TO_CDR 2048 -> FAIL (cdr_timeout) |
| ADAPT | CDR and sign-sign LMS on | to DATA when settled | TO_ADAPT 6144 -> FAIL (adapt_timeout) |
| DATA | cal_done = 1, CDR on, codes held | to CDR after TO_DATA words out of lock | TO_DATA 256 (counted while unlocked) |
| FAIL | cal_fail = 1, CDR off (never locked) | restart | - |

With the reset values the search takes 7 x (5 + 8 + 1) = 98 words; the whole training budget of the
specification is 150,000 UI = 9,375 words.
