"""cuarta-ref measures, ngspice session and trim bench."""
