[widths]
wcn = 0.65
