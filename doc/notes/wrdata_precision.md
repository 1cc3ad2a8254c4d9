# Repeated time points in written waveforms

The convert bench's post script refused its own waveform file, because the time column did not increase after a d_cosim output event. ngspice writes `wrdata` columns with 9 significant digits by default, so two time points less than a picosecond apart near 100 µs print as the same number.

Every deck that writes waveforms now sets `numdgt=12` before `wrdata`. The reader still refuses a time column that does not increase, since such a file can also come from a cut or garbled run.
