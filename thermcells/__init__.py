"""SKY130 layout primitives and the bipolar temperature front end built from them."""
