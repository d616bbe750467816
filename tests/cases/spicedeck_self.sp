* a part that reads itself in
.include $ROOT/tests/cases/spicedeck_self.sp
