# ==============================================================================
# tables.py    plain-text and Markdown tables for study reports
# ==============================================================================

def plain(table):
    """A table dict (title, head, rows) as aligned text."""
    rows = [table["head"]] + table["rows"]
    widths = [max(len(str(row[k])) for row in rows) for k in range(len(table["head"]))]
    lines = [table["title"]]
    for row in rows:
        lines.append("  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)).rstrip())
    return "\n".join(lines)


def markdown(table):
    """A table dict (title, head, rows) as a Markdown table under a bold title."""
    lines = [f"**{table['title']}**", ""]
    lines.append("| " + " | ".join(table["head"]) + " |")
    lines.append("|" + "|".join(" --- " for _ in table["head"]) + "|")
    for row in table["rows"]:
        lines.append("| " + " | ".join(str(cell) for cell in row) + " |")
    return "\n".join(lines)
