# Malformed rule table: tech/rules.toml with one edit (find -> replace), applied by
# crates/gc-geom/tests/loader.rs. The loader must stop with an error naming the file and key.
description = "a rule value is a string instead of a float"
find = '''kit = "poly.2"
value = 0.21'''
replace = '''kit = "poly.2"
value = "0.21"'''
expect_key = "rules.poly_space.value"
expect_msg = "wrong type: expected a float (um), found string"
