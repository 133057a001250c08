demo ac
.end
