[[spec]]
name = "function"
figure = "pattern.bits_correct"
min = 256
about = "every corner: bits read back"

[[spec]]
name = "access_time"
figure = "access.t_access_ns"
max = 5
about = "access at 1.08 V"

[[spec]]
name = "sa_offset_mean"
figure = "offset.sa_offset_mv"
min = -5
max = 5
about = "offset mean"

[[spec]]
name = "array_area"
figure = "fb_array.area_um2"
stretch = true
about = "array area"
