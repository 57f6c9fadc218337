# model: the front end's integrated noise printed nan

- Symptom: after the rx_bias change that filters vbn3 and vbn4 from iref (rppd XRF3, XRF4), the front
  end deck printed `noise_total_v = -NAN` at tt and model/blocksim.py stopped ("measure
  noise_total_v did not run"), although the written noise spectrum was finite everywhere (1.0 to
  11 nV/sqrt(Hz)) and integrated to 0.587 mV rms.
- Cause not established. ngspice's integrated noise sums each source's density with a fitted power
  law between grid points; a source whose density is 0 or not positive somewhere makes that sum
  nan, and the kit's rppd model warned in the same run that the voltage across XRF3 exceeded its
  vmax.
- Fix: the parameter is the trapezoidal integral of the written spectrum of v(sep, sen) from 10 MHz
  to 25 GHz (model/blocksim.py run_frontend), which fails the run when the spectrum is short,
  negative or not finite; ngspice's own total is kept only as a printed check.
