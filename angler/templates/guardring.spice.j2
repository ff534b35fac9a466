* {{ cell.name }}: {{ cell.kind }} guard ring
.subckt {{ cell.name }} {{ cell.net }}
.ends
