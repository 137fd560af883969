//! Plain-text and reStructuredText output

pub fn heading(title: &str, mark: char) -> String {
    format!("{title}\n{}\n\n", mark.to_string().repeat(title.len()))
}

/// Wraps text at 79 columns and ends it with a blank line
pub fn paragraph(text: &str) -> String {
    let mut out = String::new();
    let mut width = 0;
    for word in text.split_whitespace() {
        if width > 0 && width + 1 + word.len() > 79 {
            out.push('\n');
            width = 0;
        } else if width > 0 {
            out.push(' ');
            width += 1;
        }
        out += word;
        width += word.len();
    }
    out + "\n\n"
}

/// Rows of text cells, written as plain text or as a simple reStructuredText table
pub struct Table {
    head: Vec<String>,
    rows: Vec<Vec<String>>,
}

impl Table {
    pub fn new(head: &[&str]) -> Self {
        Table {
            head: head.iter().map(|cell| cell.to_string()).collect(),
            rows: Vec::new(),
        }
    }

    pub fn row(&mut self, cells: Vec<String>) {
        self.rows.push(cells);
    }

    fn widths(&self) -> Vec<usize> {
        let mut widths: Vec<usize> = self.head.iter().map(|cell| cell.len()).collect();
        for row in &self.rows {
            for (width, cell) in widths.iter_mut().zip(row) {
                *width = (*width).max(cell.len());
            }
        }
        widths
    }

    fn line(widths: &[usize], cells: &[String]) -> String {
        let padded: Vec<String> = widths
            .iter()
            .zip(cells)
            .map(|(width, cell)| format!("{cell:<width$}"))
            .collect();
        padded.join("  ").trim_end().to_string() + "\n"
    }

    pub fn text(&self) -> String {
        let widths = self.widths();
        let rule: Vec<String> = widths.iter().map(|width| "-".repeat(*width)).collect();
        let mut out = Table::line(&widths, &self.head);
        out += &Table::line(&widths, &rule);
        for row in &self.rows {
            out += &Table::line(&widths, row);
        }
        out
    }

    pub fn rst(&self) -> String {
        let widths = self.widths();
        let border = Table::line(
            &widths,
            &widths
                .iter()
                .map(|width| "=".repeat(*width))
                .collect::<Vec<_>>(),
        );
        let mut out = border.clone();
        out += &Table::line(&widths, &self.head);
        out += &border;
        for row in &self.rows {
            out += &Table::line(&widths, row);
        }
        out + &border
    }
}
