# Malformed rule table: tech/rules.toml with one edit (find -> replace), applied by
# crates/gc-geom/tests/loader.rs. The loader must stop with an error naming the file and key.
description = "a rule table appears twice"
find = '''[rules.poly_space]
kit = "poly.2"'''
replace = '''[rules.poly_width]
kit = "poly.1a"
value = 0.15
kind = "width"
a = "poly"
checked_by = ["table"]

[rules.poly_space]
kit = "poly.2"'''
expect_key = "rules.poly_width"
expect_msg = "duplicate key"
