.. Written by python -m thresh.block.placement from capture16.def

===============================  ==============  ======  =======  ========  ===========
instance                         cell            x, um   y, um    row pair  orientation
===============================  ==============  ======  =======  ========  ===========
``channel[1].schmitt.capture``   tc_schdfrbp_1   24.960  22.680   0         N
``reset_input``                  tc_schinv_1     27.360  30.240   1         FS
``channel[3].schmitt.capture``   tc_schdfrbp_1   70.080  30.240   1         FS
``channel[5].schmitt.capture``   tc_schdfrbp_1   84.960  30.240   1         FS
``channel[15].schmitt.capture``  tc_schdfrbp_1   22.080  37.800   2         N
``channel[9].schmitt.capture``   tc_schdfrbp_1   83.520  37.800   2         N
``channel[0].schmitt.capture``   tc_schsdfrbp_1  21.120  52.920   4         N
``channel[2].schmitt.capture``   tc_schsdfrbp_1  21.120  60.480   5         FS
``channel[7].schmitt.capture``   tc_schdfrbp_1   84.480  68.040   6         N
``channel[4].schmitt.capture``   tc_schsdfrbp_1  24.960  75.600   7         FS
``channel[6].schmitt.capture``   tc_schsdfrbp_1  27.360  83.160   8         N
``channel[8].schmitt.capture``   tc_schsdfrbp_1  23.520  90.720   9         FS
``channel[10].schmitt.capture``  tc_schsdfrbp_1  23.040  98.280   10        N
``channel[12].schmitt.capture``  tc_schsdfrbp_1  39.840  98.280   10        N
``channel[14].schmitt.capture``  tc_schsdfrbp_1  44.160  105.840  11        FS
``channel[11].schmitt.capture``  tc_schdfrbp_1   84.480  105.840  11        FS
``channel[13].schmitt.capture``  tc_schdfrbp_1   82.080  113.400  12        N
===============================  ==============  ======  =======  ========  ===========

==============  =========
cell            instances
==============  =========
tc_schdfrbp_1   8
tc_schinv_1     1
tc_schsdfrbp_1  8
==============  =========
