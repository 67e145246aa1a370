met = ["pa_pout_n64"]
