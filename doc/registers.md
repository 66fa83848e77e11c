# NORVA registers

The register block of norva_ctrl (rtl/norva_ctrl.sv; NORVA architecture, section Logic). The bus (addr[3:0],
wdata[7:0], we, rdata[7:0]) is synchronous to clk62, the reference divided by two, which the IP exports (design
review R11). A write takes effect at the clk62 rising edge where we is high. rdata is registered: it shows the
register at addr one clk62 cycle later. Writes in the first two clk62 cycles after rst_n rises are ignored (reset
synchroniser). An unknown address (6 to 15) is ignored on write and reads zero. Unused bits read zero.

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 enable | 1 | rw | 1 runs the IP: after reset the cold start (pd low, start wait, bank search, fine count, trim, lock) runs by itself. 0 powers it down: pd high, dividers in reset, PFD off, preset on, lock and cal_fail low. Writing 1 from 0 starts a cold start. |
| | | 1 recalibrate | 0 | w, reads 0 | Writing 1 (with enable 1) starts a recalibration: PFD off, preset on, start wait (dividers left running), search, fine count, trim, lock. Clears cal_fail and lock. Ignored while enable is 0. |
| | | 2 manual | 0 | rw | 1 drives band and trim from BAND_OVR and TRIM_OVR at once; a search under way stops, and a (re)calibration skips the search and trim: start wait, then preset off, PFD on, lock detection. |
| | | 3 auto_recal | 0 | rw | 1 starts a recalibration on loss of lock. |
| | | 4 clear_unlock | 0 | w, reads 0 | Writing 1 clears STATUS.unlock_seen. |
| 0x1 | BAND_OVR | 3:0 | 8 | rw | Band used when manual (to norva_vco b3..b0; a higher code is a lower frequency). |
| 0x2 | TRIM_OVR | 3:0 | 8 | rw | Pump trim used when manual (to norva_cp t3..t0; about 200 µA × 1.0968^code). |
| 0x3 | STATUS | 0 lock | 0 | r | Locked: 4 windows of 32 reference cycles each within ±1 count of 32 (and within ±1 in sum). Falls when the count difference accumulated over the windows since lock reaches 2. |
| | | 1 unlock_seen | 0 | r | Sticky: lock was lost since reset or the last clear_unlock. |
| | | 2 cal_fail | 0 | r | The search ended on band 0 or 15 with the fine count still more than half a band step off (3 counts) toward the missing band, or no feedback counted: the loop stays open with the preset on and lock is never reported. |
| | | 3 busy | 0 | r | Start wait, search, fine count, trim or the PFD's settling under way. |
| 0x4 | CODES | 3:0 band, 7:4 trim | 0x88 | r | The band and trim codes on the outputs. |
| 0x5 | RESIDUAL | 7:0 | 0 | r | Last fine count less 512 (one count = 7.8125 MHz at the oscillator, positive = too fast), two's complement, saturated to −128..127. |

Reset values hold while rst_n is low (asynchronous): pd 1, div_rstb 0, pre 1, pfd_en 0, lock 0, cal_fail 0,
band 8, trim 8, rdata 0, clk62 0.
