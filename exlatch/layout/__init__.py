"""Cell layout with lclayout."""
