* {{ name }}: one vertical pnp of the kit; collector = the p substrate (the device's p-tap ring)
.subckt {{ name }} C B E
X1 C B E {{ model }}
.ends {{ name }}
