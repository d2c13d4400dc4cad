"""sharebal: layout primitives for SKY130 on klayout.db, and the sensor front end built from them."""
