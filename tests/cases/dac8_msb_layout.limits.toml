# Kind and kit for the DRC and LVS runs of tests/test_layout.py. Those checks read no corner, and
# signoff wants a typical corner and two process extremes once any corner is given, so none is.
kind = "analog"
kit = "ihp-sg13g2"
