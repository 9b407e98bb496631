"""Cell layout."""
