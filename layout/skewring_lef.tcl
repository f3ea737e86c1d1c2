gds read build/gds/skewring.gds
load skewring
lef write build/lef/skewring.lef -hide
quit -noprompt
