# Repeated transients in one simulator session

Several oscillator runs placed in one ngspice session with alter and tran gave results that depended on the order of the runs. The same band, vctrl and supply read 6222 MHz after an earlier run and 6257 MHz as the first run, with amplitudes of 0.75 V and 0.84 V. A run that follows another does not start from a clean state of the circuit. The bench now calls reset after each run, after which every run matches a fresh session.
