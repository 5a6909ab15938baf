"""Sign-off: KLayout and Magic DRC, Magic extraction with Netgen LVS, parasitic extraction."""
