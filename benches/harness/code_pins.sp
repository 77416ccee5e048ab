* static code pins through kit buffers

vc0 c0_src 0 dc 0
vc1 c1_src 0 dc 0
vc2 c2_src 0 dc 0
vc3 c3_src 0 dc 0
xc0 code0 c0_src vddb 0 sg13g2_buf_1
xc1 code1 c1_src vddb 0 sg13g2_buf_1
xc2 code2 c2_src vddb 0 sg13g2_buf_1
xc3 code3 c3_src vddb 0 sg13g2_buf_1
