# Final DEF for the placement report
read_db $::env(BLOCK_ODB)
write_def $::env(BLOCK_DEF)
