// -------------------------------------------------------------------------
// model_text.sv  reading of the model's text inputs
// -------------------------------------------------------------------------
package model_text;

  // A number is [+-]digits[.digits][e[+-]digits], so a stray letter is never read as zero.
  function automatic bit is_number(input string text);
    int  i = 0;
    int  digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  // n-th field of a line, split at spaces and control characters, empty past the last
  function automatic string field(input string line, input int n);
    string word = "";
    int    count = 0;
    for (int k = 0; k <= line.len(); k++)
      if (k == line.len() || line[k] <= 8'd32) begin
        if (word != "") begin
          if (count == n) return word;
          count++;
        end
        word = "";
      end else
        word = {word, line.substr(k, k)};
    return "";
  endfunction

endpackage
