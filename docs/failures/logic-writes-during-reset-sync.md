# logic: register writes right after reset were lost

- Symptom: in the logic bench, register settings written just after rst_n rose (a larger offset-search
  decision count for the OFFSET time-out case) had no effect: the search ran at its reset values.
- Cause: the ckw domain of rx_ctrl leaves reset two ckw edges after rst_n rises (the reset
  synchroniser's release), so writes in those cycles met registers still held in reset. A design
  property, not an RTL fault: software must wait two ckw cycles after reset before writing.
- Fix: the harness waits six ckd periods (three ckw cycles) after the release before its first write;
  docs/registers.md states the wait.
