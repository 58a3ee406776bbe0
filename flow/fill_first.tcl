# Fill before detailed routing (signoff help closing: placed then, the fill cells route clean).
# FILL_CELLS holds no decap cell; the stock fill step after routing then finds the rows full.
if { [env_var_exists_and_non_empty FILL_CELLS] } {
  filler_placement $::env(FILL_CELLS)
  check_placement
}
