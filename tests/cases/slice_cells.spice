* cells of a deck test: the slice-like cell by include
.include "slice_cell.sp"
