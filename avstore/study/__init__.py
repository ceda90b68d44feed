"""Register topology study."""
