* Wire load factor, as estimated
.param wire=1
