%{
/* Liberty scanner. Reentrant: all state lives in the scanner object and in
   the LibertyParseCtx passed as extra data. */
#include <string>
#include "liberty/LibertyParseCtx.hh"
#include "LibertyParser.hh"

#define YYSTYPE LIBERTYPARSE_STYPE
#define YYLTYPE LIBERTYPARSE_LTYPE

using notch::liberty::LibertyParseCtx;

namespace {
int countNewlines(const char *s, size_t n) {
  int c = 0;
  for (size_t i = 0; i < n; i++)
    c += s[i] == '\n';
  return c;
}

// Quoted strings end on their own line unless continued with a backslash,
// so an unclosed quote is reported at the line that opens it.
// Body of a quoted string without the quotes: backslash-newline is a line
// continuation, \" and \\ are escapes, any other backslash is kept.
std::string *unquote(const char *s, size_t n) {
  auto *out = new std::string;
  out->reserve(n);
  for (size_t i = 0; i < n; i++) {
    if (s[i] == '\\' && i + 1 < n) {
      size_t j = i + 1;
      while (j < n && (s[j] == ' ' || s[j] == '\t' || s[j] == '\r'))
        j++;
      if (j < n && s[j] == '\n') { i = j; continue; }
      if (s[i + 1] == '"' || s[i + 1] == '\\') { out->push_back(s[i + 1]); i++; continue; }
    }
    out->push_back(s[i]);
  }
  return out;
}
} // namespace

#define TOKEN_AT(startLine)                               \
  do {                                                    \
    yylloc->first_line = yylloc->last_line = (startLine); \
    yyextra->prevTokenLine = yyextra->tokenLine;          \
    yyextra->tokenLine = (startLine);                     \
  } while (0)
%}

%option reentrant bison-bridge bison-locations
%option noyywrap nounput noinput yylineno batch never-interactive 8bit
%option nodefault
%option prefix="LibertyParse_"
%option extra-type="notch::liberty::LibertyParseCtx *"

WC    [^ \t\r\n\f\v:;(){},"\\/]
WC2   [^ \t\r\n\f\v:;(){},"\\/*]
WORD  {WC}+("/"{WC2}{WC}*)*
STRB  ([^"\\\n]|\\(.|\n))*

%%

[ \t\r\f\v]+            { }
\n                      { }
\\[ \t\r]*\n            { /* line continuation */ }

"/*"([^*]|"*"+[^*/])*"*"+"/"   { }
"/*"([^*]|"*"+[^*/])*"*"*      {
    int start = yylineno - countNewlines(yytext, yyleng);
    yyextra->error(notch::liberty::kLibErrComment, start,
                   "unterminated comment");
    TOKEN_AT(start);
    return BADCHAR;
  }

\"{STRB}\"              {
    int start = yylineno - countNewlines(yytext, yyleng);
    yylval->str = unquote(yytext + 1, yyleng - 2);
    TOKEN_AT(start);
    return STRING;
  }
\"{STRB}\\?             {
    int start = yylineno - countNewlines(yytext, yyleng);
    yyextra->error(notch::liberty::kLibErrString, start,
                   "unterminated quoted string");
    TOKEN_AT(start);
    return BADCHAR;
  }

{WORD}                  {
    yylval->str = new std::string(yytext, yyleng);
    TOKEN_AT(yylineno);
    return WORD;
  }

[:;(){},]               { TOKEN_AT(yylineno); return yytext[0]; }

.                       {
    yyextra->error(notch::liberty::kLibErrChar, yylineno,
                   std::string("unexpected character '") + yytext + "'");
    TOKEN_AT(yylineno);
    return BADCHAR;
  }

<<EOF>>                 { TOKEN_AT(yylineno); return 0; }

%%

namespace notch::liberty {

int libertyParseBuffer(const char *text, size_t len, LibertyParseCtx &ctx) {
  yyscan_t scanner;
  if (LibertyParse_lex_init_extra(&ctx, &scanner) != 0) {
    ctx.error(kLibErrOpen, 0, "cannot create scanner");
    return 1;
  }
  YY_BUFFER_STATE buf = LibertyParse__scan_bytes(text, (int)len, scanner);
  LibertyParse_set_lineno(1, scanner);
  int rc = LibertyParse_parse(scanner, &ctx);
  LibertyParse__delete_buffer(buf, scanner);
  LibertyParse_lex_destroy(scanner);
  if (rc != 0 && ctx.errId == 0)
    ctx.error(kLibErrSyntax, ctx.tokenLine, "parse failed");
  return rc != 0 || ctx.errId != 0;
}

} // namespace notch::liberty
