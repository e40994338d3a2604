# Malformed rule table: tech/rules.toml with one edit (find -> replace), applied by
# crates/gc-geom/tests/loader.rs. The loader must stop with an error naming the file and key.
description = "a key appears twice in one table"
find = '''kit = "poly.2"
value = 0.21'''
replace = '''kit = "poly.2"
value = 0.21
value = 0.20'''
expect_key = "rules.poly_space.value"
expect_msg = "duplicate key"
