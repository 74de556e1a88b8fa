# Own ring erased, inside a larger ptap ring 3 um outside where it stood
set ring [shapes_box [shapes {psubdiff psubdiffcont}]]
erase_area {psubdiff psubdiffcont} {*}$ring
paint_ring psubdiff $ring 600 60
