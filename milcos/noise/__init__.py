"""Phase noise by the ISF method, and its checks."""
