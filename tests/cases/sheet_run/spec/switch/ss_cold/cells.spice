* The cells of bench switch
* sky130_fd_sc_hd__inv_2
