# Keep repair off the noisy inputs
set_dont_touch [get_nets {pin[*] rst_n}]
