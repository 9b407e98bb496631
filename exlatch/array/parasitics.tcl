# exlatch array parasitics
#
# The caller sets odb, rules, spef and threads, then sources this file.

set_thread_count $threads
read_db $odb

# the rules file holds a single model, index 0
define_process_corner -ext_model_index 0 rules
extract_parasitics -ext_model_file $rules
write_spef $spef
puts "@@ end"
