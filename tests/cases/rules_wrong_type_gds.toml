# Malformed rule table: tech/rules.toml with one edit (find -> replace), applied by
# crates/gc-geom/tests/loader.rs. The loader must stop with an error naming the file and key.
description = "a GDS layer number is a float instead of an integer"
find = '''[layers.diff]
gds = [65, 20]'''
replace = '''[layers.diff]
gds = [65.0, 20]'''
expect_key = "layers.diff.gds[0]"
expect_msg = "wrong type: expected an integer, found float"
