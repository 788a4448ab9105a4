* provisional: replaced by the output of photodiodes/areas.py
.param a_nearest=0.72 k_nearest=1.0
.param a_farthest=1.0 k_farthest=1.0
