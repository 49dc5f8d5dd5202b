* written by hand for tests/test_layout_sizing.py
* driver_wn1=9u in a comment is not a parameter
.param sampler_w=6.16u sampler_l=0.13u
.param driver_stages=2 driver_l=0.15u
.param driver_wn1=0.3u driver_wp1=0.6u
