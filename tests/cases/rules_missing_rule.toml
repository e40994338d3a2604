# Malformed rule table: tech/rules.toml with one edit (find -> replace), applied by
# crates/gc-geom/tests/loader.rs. The loader must stop with an error naming the file and key.
description = "a rule the generators rely on is missing"
find = '''[rules.poly_space]
kit = "poly.2"'''
replace = '''[rules.poly_spacing]
kit = "poly.2"'''
expect_key = "rules.poly_space"
expect_msg = "missing"
