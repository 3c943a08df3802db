# one cell a run: a second gds write in one session drops the rpm layer of res_high_po
addpath build/layout/gen
addpath build/layout
load $env(LAYOUT_CELL)
select top cell
gds write build/layout/$env(LAYOUT_CELL).gds
quit -noprompt
