[tt.fast]
k_in = 0.29
k_fb = 0.28
