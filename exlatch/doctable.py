"""Simple RST tables for generated pages."""

from __future__ import annotations


def simple_table(header: list[str], rows: list[list[str]]) -> list[str]:
    """An RST simple table whose columns fit their widest entry."""
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(texts):
        return "  ".join(text.ljust(width) for text, width in zip(texts, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule]
