* Wire load factor, doubled for the margin run
.param wire=2
