# Malformed rule table: tech/rules.toml with one edit (find -> replace), applied by
# crates/gc-geom/tests/loader.rs. The loader must stop with an error naming the file and key.
description = "a rule names a layer that is not in [layers] or [derived]"
find = '''[rules.poly_space]
kit = "poly.2"
value = 0.21
kind = "space"
a = "poly"'''
replace = '''[rules.poly_space]
kit = "poly.2"
value = 0.21
kind = "space"
a = "polysilicon"'''
expect_key = "rules.poly_space.a"
expect_msg = "unknown layer `polysilicon`"
