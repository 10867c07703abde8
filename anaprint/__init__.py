"""anaprint: sizing, netlists and layout of the SKY130 ID tile."""
