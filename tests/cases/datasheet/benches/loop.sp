loop: datasheet test case
.include ../cells/amp.spice
.end
