* cap_array_u3_29x18_cs2_d8

.subckt cap_array_u3_29x18_cs2_d8 A B SUM OUT VSS
XCI1 SUM OUT cap_cmim w=3u l=3u
XCI2 SUM OUT cap_cmim w=3u l=3u
XCI3 SUM OUT cap_cmim w=3u l=3u
XCI4 SUM OUT cap_cmim w=3u l=3u
XCI5 SUM OUT cap_cmim w=3u l=3u
XCI6 SUM OUT cap_cmim w=3u l=3u
XCI7 SUM OUT cap_cmim w=3u l=3u
XCI8 SUM OUT cap_cmim w=3u l=3u
XCI9 SUM OUT cap_cmim w=3u l=3u
XCI10 SUM OUT cap_cmim w=3u l=3u
XCI11 SUM OUT cap_cmim w=3u l=3u
XCI12 SUM OUT cap_cmim w=3u l=3u
XCI13 SUM OUT cap_cmim w=3u l=3u
XCI14 SUM OUT cap_cmim w=3u l=3u
XCI15 SUM OUT cap_cmim w=3u l=3u
XCI16 SUM OUT cap_cmim w=3u l=3u
XCI17 SUM OUT cap_cmim w=3u l=3u
XCI18 SUM OUT cap_cmim w=3u l=3u
XCI19 SUM OUT cap_cmim w=3u l=3u
XCI20 SUM OUT cap_cmim w=3u l=3u
XCI21 SUM OUT cap_cmim w=3u l=3u
XCI22 SUM OUT cap_cmim w=3u l=3u
XCI23 SUM OUT cap_cmim w=3u l=3u
XCI24 SUM OUT cap_cmim w=3u l=3u
XCI25 SUM OUT cap_cmim w=3u l=3u
XCI26 SUM OUT cap_cmim w=3u l=3u
XCI27 SUM OUT cap_cmim w=3u l=3u
XCI28 SUM OUT cap_cmim w=3u l=3u
XCI29 SUM OUT cap_cmim w=3u l=3u
XCI30 SUM OUT cap_cmim w=3u l=3u
XCI31 SUM OUT cap_cmim w=3u l=3u
XCI32 SUM OUT cap_cmim w=3u l=3u
XCI33 SUM OUT cap_cmim w=3u l=3u
XCI34 SUM OUT cap_cmim w=3u l=3u
XCI35 SUM OUT cap_cmim w=3u l=3u
XCI36 SUM OUT cap_cmim w=3u l=3u
XCI37 SUM OUT cap_cmim w=3u l=3u
XCI38 SUM OUT cap_cmim w=3u l=3u
XCI39 SUM OUT cap_cmim w=3u l=3u
XCI40 SUM OUT cap_cmim w=3u l=3u
XCI41 SUM OUT cap_cmim w=3u l=3u
XCI42 SUM OUT cap_cmim w=3u l=3u
XCI43 SUM OUT cap_cmim w=3u l=3u
XCI44 SUM OUT cap_cmim w=3u l=3u
XCI45 SUM OUT cap_cmim w=3u l=3u
XCI46 SUM OUT cap_cmim w=3u l=3u
XCI47 SUM OUT cap_cmim w=3u l=3u
XCI48 SUM OUT cap_cmim w=3u l=3u
XCI49 SUM OUT cap_cmim w=3u l=3u
XCI50 SUM OUT cap_cmim w=3u l=3u
XCI51 SUM OUT cap_cmim w=3u l=3u
XCI52 SUM OUT cap_cmim w=3u l=3u
XCI53 SUM OUT cap_cmim w=3u l=3u
XCI54 SUM OUT cap_cmim w=3u l=3u
XCI55 SUM OUT cap_cmim w=3u l=3u
XCI56 SUM OUT cap_cmim w=3u l=3u
XCI57 SUM OUT cap_cmim w=3u l=3u
XCI58 SUM OUT cap_cmim w=3u l=3u
XCI59 SUM OUT cap_cmim w=3u l=3u
XCI60 SUM OUT cap_cmim w=3u l=3u
XCI61 SUM OUT cap_cmim w=3u l=3u
XCI62 SUM OUT cap_cmim w=3u l=3u
XCI63 SUM OUT cap_cmim w=3u l=3u
XCI64 SUM OUT cap_cmim w=3u l=3u
XCI65 SUM OUT cap_cmim w=3u l=3u
XCI66 SUM OUT cap_cmim w=3u l=3u
XCI67 SUM OUT cap_cmim w=3u l=3u
XCI68 SUM OUT cap_cmim w=3u l=3u
XCI69 SUM OUT cap_cmim w=3u l=3u
XCI70 SUM OUT cap_cmim w=3u l=3u
XCI71 SUM OUT cap_cmim w=3u l=3u
XCI72 SUM OUT cap_cmim w=3u l=3u
XCI73 SUM OUT cap_cmim w=3u l=3u
XCI74 SUM OUT cap_cmim w=3u l=3u
XCI75 SUM OUT cap_cmim w=3u l=3u
XCI76 SUM OUT cap_cmim w=3u l=3u
XCI77 SUM OUT cap_cmim w=3u l=3u
XCI78 SUM OUT cap_cmim w=3u l=3u
XCI79 SUM OUT cap_cmim w=3u l=3u
XCI80 SUM OUT cap_cmim w=3u l=3u
XCI81 SUM OUT cap_cmim w=3u l=3u
XCI82 SUM OUT cap_cmim w=3u l=3u
XCI83 SUM OUT cap_cmim w=3u l=3u
XCI84 SUM OUT cap_cmim w=3u l=3u
XCI85 SUM OUT cap_cmim w=3u l=3u
XCI86 SUM OUT cap_cmim w=3u l=3u
XCI87 SUM OUT cap_cmim w=3u l=3u
XCI88 SUM OUT cap_cmim w=3u l=3u
XCI89 SUM OUT cap_cmim w=3u l=3u
XCI90 SUM OUT cap_cmim w=3u l=3u
XCI91 SUM OUT cap_cmim w=3u l=3u
XCI92 SUM OUT cap_cmim w=3u l=3u
XCI93 SUM OUT cap_cmim w=3u l=3u
XCI94 SUM OUT cap_cmim w=3u l=3u
XCI95 SUM OUT cap_cmim w=3u l=3u
XCI96 SUM OUT cap_cmim w=3u l=3u
XCI97 SUM OUT cap_cmim w=3u l=3u
XCI98 SUM OUT cap_cmim w=3u l=3u
XCI99 SUM OUT cap_cmim w=3u l=3u
XCI100 SUM OUT cap_cmim w=3u l=3u
XCI101 SUM OUT cap_cmim w=3u l=3u
XCI102 SUM OUT cap_cmim w=3u l=3u
XCI103 SUM OUT cap_cmim w=3u l=3u
XCI104 SUM OUT cap_cmim w=3u l=3u
XCI105 SUM OUT cap_cmim w=3u l=3u
XCI106 SUM OUT cap_cmim w=3u l=3u
XCI107 SUM OUT cap_cmim w=3u l=3u
XCI108 SUM OUT cap_cmim w=3u l=3u
XCI109 SUM OUT cap_cmim w=3u l=3u
XCI110 SUM OUT cap_cmim w=3u l=3u
XCI111 SUM OUT cap_cmim w=3u l=3u
XCI112 SUM OUT cap_cmim w=3u l=3u
XCI113 SUM OUT cap_cmim w=3u l=3u
XCI114 SUM OUT cap_cmim w=3u l=3u
XCI115 SUM OUT cap_cmim w=3u l=3u
XCI116 SUM OUT cap_cmim w=3u l=3u
XCI117 SUM OUT cap_cmim w=3u l=3u
XCI118 SUM OUT cap_cmim w=3u l=3u
XCI119 SUM OUT cap_cmim w=3u l=3u
XCI120 SUM OUT cap_cmim w=3u l=3u
XCI121 SUM OUT cap_cmim w=3u l=3u
XCI122 SUM OUT cap_cmim w=3u l=3u
XCI123 SUM OUT cap_cmim w=3u l=3u
XCI124 SUM OUT cap_cmim w=3u l=3u
XCI125 SUM OUT cap_cmim w=3u l=3u
XCI126 SUM OUT cap_cmim w=3u l=3u
XCI127 SUM OUT cap_cmim w=3u l=3u
XCI128 SUM OUT cap_cmim w=3u l=3u
XCI129 SUM OUT cap_cmim w=3u l=3u
XCI130 SUM OUT cap_cmim w=3u l=3u
XCI131 SUM OUT cap_cmim w=3u l=3u
XCI132 SUM OUT cap_cmim w=3u l=3u
XCI133 SUM OUT cap_cmim w=3u l=3u
XCI134 SUM OUT cap_cmim w=3u l=3u
XCI135 SUM OUT cap_cmim w=3u l=3u
XCI136 SUM OUT cap_cmim w=3u l=3u
XCI137 SUM OUT cap_cmim w=3u l=3u
XCI138 SUM OUT cap_cmim w=3u l=3u
XCI139 SUM OUT cap_cmim w=3u l=3u
XCI140 SUM OUT cap_cmim w=3u l=3u
XCI141 SUM OUT cap_cmim w=3u l=3u
XCI142 SUM OUT cap_cmim w=3u l=3u
XCI143 SUM OUT cap_cmim w=3u l=3u
XCI144 SUM OUT cap_cmim w=3u l=3u
XCI145 SUM OUT cap_cmim w=3u l=3u
XCI146 SUM OUT cap_cmim w=3u l=3u
XCI147 SUM OUT cap_cmim w=3u l=3u
XCI148 SUM OUT cap_cmim w=3u l=3u
XCI149 SUM OUT cap_cmim w=3u l=3u
XCI150 SUM OUT cap_cmim w=3u l=3u
XCI151 SUM OUT cap_cmim w=3u l=3u
XCI152 SUM OUT cap_cmim w=3u l=3u
XCI153 SUM OUT cap_cmim w=3u l=3u
XCI154 SUM OUT cap_cmim w=3u l=3u
XCI155 SUM OUT cap_cmim w=3u l=3u
XCI156 SUM OUT cap_cmim w=3u l=3u
XCI157 SUM OUT cap_cmim w=3u l=3u
XCI158 SUM OUT cap_cmim w=3u l=3u
XCI159 SUM OUT cap_cmim w=3u l=3u
XCI160 SUM OUT cap_cmim w=3u l=3u
XCI161 SUM OUT cap_cmim w=3u l=3u
XCI162 SUM OUT cap_cmim w=3u l=3u
XCI163 SUM OUT cap_cmim w=3u l=3u
XCI164 SUM OUT cap_cmim w=3u l=3u
XCI165 SUM OUT cap_cmim w=3u l=3u
XCI166 SUM OUT cap_cmim w=3u l=3u
XCI167 SUM OUT cap_cmim w=3u l=3u
XCI168 SUM OUT cap_cmim w=3u l=3u
XCI169 SUM OUT cap_cmim w=3u l=3u
XCI170 SUM OUT cap_cmim w=3u l=3u
XCI171 SUM OUT cap_cmim w=3u l=3u
XCI172 SUM OUT cap_cmim w=3u l=3u
XCI173 SUM OUT cap_cmim w=3u l=3u
XCI174 SUM OUT cap_cmim w=3u l=3u
XCI175 SUM OUT cap_cmim w=3u l=3u
XCI176 SUM OUT cap_cmim w=3u l=3u
XCI177 SUM OUT cap_cmim w=3u l=3u
XCI178 SUM OUT cap_cmim w=3u l=3u
XCI179 SUM OUT cap_cmim w=3u l=3u
XCI180 SUM OUT cap_cmim w=3u l=3u
XCI181 SUM OUT cap_cmim w=3u l=3u
XCI182 SUM OUT cap_cmim w=3u l=3u
XCI183 SUM OUT cap_cmim w=3u l=3u
XCI184 SUM OUT cap_cmim w=3u l=3u
XCI185 SUM OUT cap_cmim w=3u l=3u
XCI186 SUM OUT cap_cmim w=3u l=3u
XCI187 SUM OUT cap_cmim w=3u l=3u
XCI188 SUM OUT cap_cmim w=3u l=3u
XCI189 SUM OUT cap_cmim w=3u l=3u
XCI190 SUM OUT cap_cmim w=3u l=3u
XCI191 SUM OUT cap_cmim w=3u l=3u
XCI192 SUM OUT cap_cmim w=3u l=3u
XCI193 SUM OUT cap_cmim w=3u l=3u
XCI194 SUM OUT cap_cmim w=3u l=3u
XCI195 SUM OUT cap_cmim w=3u l=3u
XCI196 SUM OUT cap_cmim w=3u l=3u
XCI197 SUM OUT cap_cmim w=3u l=3u
XCI198 SUM OUT cap_cmim w=3u l=3u
XCI199 SUM OUT cap_cmim w=3u l=3u
XCI200 SUM OUT cap_cmim w=3u l=3u
XCI201 SUM OUT cap_cmim w=3u l=3u
XCI202 SUM OUT cap_cmim w=3u l=3u
XCI203 SUM OUT cap_cmim w=3u l=3u
XCI204 SUM OUT cap_cmim w=3u l=3u
XCI205 SUM OUT cap_cmim w=3u l=3u
XCI206 SUM OUT cap_cmim w=3u l=3u
XCI207 SUM OUT cap_cmim w=3u l=3u
XCI208 SUM OUT cap_cmim w=3u l=3u
XCI209 SUM OUT cap_cmim w=3u l=3u
XCI210 SUM OUT cap_cmim w=3u l=3u
XCI211 SUM OUT cap_cmim w=3u l=3u
XCI212 SUM OUT cap_cmim w=3u l=3u
XCI213 SUM OUT cap_cmim w=3u l=3u
XCI214 SUM OUT cap_cmim w=3u l=3u
XCI215 SUM OUT cap_cmim w=3u l=3u
XCI216 SUM OUT cap_cmim w=3u l=3u
XCI217 SUM OUT cap_cmim w=3u l=3u
XCI218 SUM OUT cap_cmim w=3u l=3u
XCI219 SUM OUT cap_cmim w=3u l=3u
XCI220 SUM OUT cap_cmim w=3u l=3u
XCI221 SUM OUT cap_cmim w=3u l=3u
XCI222 SUM OUT cap_cmim w=3u l=3u
XCI223 SUM OUT cap_cmim w=3u l=3u
XCI224 SUM OUT cap_cmim w=3u l=3u
XCI225 SUM OUT cap_cmim w=3u l=3u
XCI226 SUM OUT cap_cmim w=3u l=3u
XCI227 SUM OUT cap_cmim w=3u l=3u
XCI228 SUM OUT cap_cmim w=3u l=3u
XCI229 SUM OUT cap_cmim w=3u l=3u
XCI230 SUM OUT cap_cmim w=3u l=3u
XCI231 SUM OUT cap_cmim w=3u l=3u
XCI232 SUM OUT cap_cmim w=3u l=3u
XCI233 SUM OUT cap_cmim w=3u l=3u
XCI234 SUM OUT cap_cmim w=3u l=3u
XCI235 SUM OUT cap_cmim w=3u l=3u
XCI236 SUM OUT cap_cmim w=3u l=3u
XCI237 SUM OUT cap_cmim w=3u l=3u
XCI238 SUM OUT cap_cmim w=3u l=3u
XCI239 SUM OUT cap_cmim w=3u l=3u
XCI240 SUM OUT cap_cmim w=3u l=3u
XCI241 SUM OUT cap_cmim w=3u l=3u
XCI242 SUM OUT cap_cmim w=3u l=3u
XCI243 SUM OUT cap_cmim w=3u l=3u
XCI244 SUM OUT cap_cmim w=3u l=3u
XCI245 SUM OUT cap_cmim w=3u l=3u
XCI246 SUM OUT cap_cmim w=3u l=3u
XCI247 SUM OUT cap_cmim w=3u l=3u
XCI248 SUM OUT cap_cmim w=3u l=3u
XCI249 SUM OUT cap_cmim w=3u l=3u
XCI250 SUM OUT cap_cmim w=3u l=3u
XCI251 SUM OUT cap_cmim w=3u l=3u
XCI252 SUM OUT cap_cmim w=3u l=3u
XCI253 SUM OUT cap_cmim w=3u l=3u
XCI254 SUM OUT cap_cmim w=3u l=3u
XCI255 SUM OUT cap_cmim w=3u l=3u
XCI256 SUM OUT cap_cmim w=3u l=3u
XCD1 VSS VSS cap_cmim w=3u l=3u
XCD2 VSS VSS cap_cmim w=3u l=3u
XCD3 VSS VSS cap_cmim w=3u l=3u
XCD4 VSS VSS cap_cmim w=3u l=3u
XCS1 B A cap_cmim w=3u l=3u
XCS2 B A cap_cmim w=3u l=3u
XCD5 VSS VSS cap_cmim w=3u l=3u
XCD6 VSS VSS cap_cmim w=3u l=3u
XCD7 VSS VSS cap_cmim w=3u l=3u
XCD8 VSS VSS cap_cmim w=3u l=3u
XCI257 SUM OUT cap_cmim w=3u l=3u
XCI258 SUM OUT cap_cmim w=3u l=3u
XCI259 SUM OUT cap_cmim w=3u l=3u
XCI260 SUM OUT cap_cmim w=3u l=3u
XCI261 SUM OUT cap_cmim w=3u l=3u
XCI262 SUM OUT cap_cmim w=3u l=3u
XCI263 SUM OUT cap_cmim w=3u l=3u
XCI264 SUM OUT cap_cmim w=3u l=3u
XCI265 SUM OUT cap_cmim w=3u l=3u
XCI266 SUM OUT cap_cmim w=3u l=3u
XCI267 SUM OUT cap_cmim w=3u l=3u
XCI268 SUM OUT cap_cmim w=3u l=3u
XCI269 SUM OUT cap_cmim w=3u l=3u
XCI270 SUM OUT cap_cmim w=3u l=3u
XCI271 SUM OUT cap_cmim w=3u l=3u
XCI272 SUM OUT cap_cmim w=3u l=3u
XCI273 SUM OUT cap_cmim w=3u l=3u
XCI274 SUM OUT cap_cmim w=3u l=3u
XCI275 SUM OUT cap_cmim w=3u l=3u
XCI276 SUM OUT cap_cmim w=3u l=3u
XCI277 SUM OUT cap_cmim w=3u l=3u
XCI278 SUM OUT cap_cmim w=3u l=3u
XCI279 SUM OUT cap_cmim w=3u l=3u
XCI280 SUM OUT cap_cmim w=3u l=3u
XCI281 SUM OUT cap_cmim w=3u l=3u
XCI282 SUM OUT cap_cmim w=3u l=3u
XCI283 SUM OUT cap_cmim w=3u l=3u
XCI284 SUM OUT cap_cmim w=3u l=3u
XCI285 SUM OUT cap_cmim w=3u l=3u
XCI286 SUM OUT cap_cmim w=3u l=3u
XCI287 SUM OUT cap_cmim w=3u l=3u
XCI288 SUM OUT cap_cmim w=3u l=3u
XCI289 SUM OUT cap_cmim w=3u l=3u
XCI290 SUM OUT cap_cmim w=3u l=3u
XCI291 SUM OUT cap_cmim w=3u l=3u
XCI292 SUM OUT cap_cmim w=3u l=3u
XCI293 SUM OUT cap_cmim w=3u l=3u
XCI294 SUM OUT cap_cmim w=3u l=3u
XCI295 SUM OUT cap_cmim w=3u l=3u
XCI296 SUM OUT cap_cmim w=3u l=3u
XCI297 SUM OUT cap_cmim w=3u l=3u
XCI298 SUM OUT cap_cmim w=3u l=3u
XCI299 SUM OUT cap_cmim w=3u l=3u
XCI300 SUM OUT cap_cmim w=3u l=3u
XCI301 SUM OUT cap_cmim w=3u l=3u
XCI302 SUM OUT cap_cmim w=3u l=3u
XCI303 SUM OUT cap_cmim w=3u l=3u
XCI304 SUM OUT cap_cmim w=3u l=3u
XCI305 SUM OUT cap_cmim w=3u l=3u
XCI306 SUM OUT cap_cmim w=3u l=3u
XCI307 SUM OUT cap_cmim w=3u l=3u
XCI308 SUM OUT cap_cmim w=3u l=3u
XCI309 SUM OUT cap_cmim w=3u l=3u
XCI310 SUM OUT cap_cmim w=3u l=3u
XCI311 SUM OUT cap_cmim w=3u l=3u
XCI312 SUM OUT cap_cmim w=3u l=3u
XCI313 SUM OUT cap_cmim w=3u l=3u
XCI314 SUM OUT cap_cmim w=3u l=3u
XCI315 SUM OUT cap_cmim w=3u l=3u
XCI316 SUM OUT cap_cmim w=3u l=3u
XCI317 SUM OUT cap_cmim w=3u l=3u
XCI318 SUM OUT cap_cmim w=3u l=3u
XCI319 SUM OUT cap_cmim w=3u l=3u
XCI320 SUM OUT cap_cmim w=3u l=3u
XCI321 SUM OUT cap_cmim w=3u l=3u
XCI322 SUM OUT cap_cmim w=3u l=3u
XCI323 SUM OUT cap_cmim w=3u l=3u
XCI324 SUM OUT cap_cmim w=3u l=3u
XCI325 SUM OUT cap_cmim w=3u l=3u
XCI326 SUM OUT cap_cmim w=3u l=3u
XCI327 SUM OUT cap_cmim w=3u l=3u
XCI328 SUM OUT cap_cmim w=3u l=3u
XCI329 SUM OUT cap_cmim w=3u l=3u
XCI330 SUM OUT cap_cmim w=3u l=3u
XCI331 SUM OUT cap_cmim w=3u l=3u
XCI332 SUM OUT cap_cmim w=3u l=3u
XCI333 SUM OUT cap_cmim w=3u l=3u
XCI334 SUM OUT cap_cmim w=3u l=3u
XCI335 SUM OUT cap_cmim w=3u l=3u
XCI336 SUM OUT cap_cmim w=3u l=3u
XCI337 SUM OUT cap_cmim w=3u l=3u
XCI338 SUM OUT cap_cmim w=3u l=3u
XCI339 SUM OUT cap_cmim w=3u l=3u
XCI340 SUM OUT cap_cmim w=3u l=3u
XCI341 SUM OUT cap_cmim w=3u l=3u
XCI342 SUM OUT cap_cmim w=3u l=3u
XCI343 SUM OUT cap_cmim w=3u l=3u
XCI344 SUM OUT cap_cmim w=3u l=3u
XCI345 SUM OUT cap_cmim w=3u l=3u
XCI346 SUM OUT cap_cmim w=3u l=3u
XCI347 SUM OUT cap_cmim w=3u l=3u
XCI348 SUM OUT cap_cmim w=3u l=3u
XCI349 SUM OUT cap_cmim w=3u l=3u
XCI350 SUM OUT cap_cmim w=3u l=3u
XCI351 SUM OUT cap_cmim w=3u l=3u
XCI352 SUM OUT cap_cmim w=3u l=3u
XCI353 SUM OUT cap_cmim w=3u l=3u
XCI354 SUM OUT cap_cmim w=3u l=3u
XCI355 SUM OUT cap_cmim w=3u l=3u
XCI356 SUM OUT cap_cmim w=3u l=3u
XCI357 SUM OUT cap_cmim w=3u l=3u
XCI358 SUM OUT cap_cmim w=3u l=3u
XCI359 SUM OUT cap_cmim w=3u l=3u
XCI360 SUM OUT cap_cmim w=3u l=3u
XCI361 SUM OUT cap_cmim w=3u l=3u
XCI362 SUM OUT cap_cmim w=3u l=3u
XCI363 SUM OUT cap_cmim w=3u l=3u
XCI364 SUM OUT cap_cmim w=3u l=3u
XCI365 SUM OUT cap_cmim w=3u l=3u
XCI366 SUM OUT cap_cmim w=3u l=3u
XCI367 SUM OUT cap_cmim w=3u l=3u
XCI368 SUM OUT cap_cmim w=3u l=3u
XCI369 SUM OUT cap_cmim w=3u l=3u
XCI370 SUM OUT cap_cmim w=3u l=3u
XCI371 SUM OUT cap_cmim w=3u l=3u
XCI372 SUM OUT cap_cmim w=3u l=3u
XCI373 SUM OUT cap_cmim w=3u l=3u
XCI374 SUM OUT cap_cmim w=3u l=3u
XCI375 SUM OUT cap_cmim w=3u l=3u
XCI376 SUM OUT cap_cmim w=3u l=3u
XCI377 SUM OUT cap_cmim w=3u l=3u
XCI378 SUM OUT cap_cmim w=3u l=3u
XCI379 SUM OUT cap_cmim w=3u l=3u
XCI380 SUM OUT cap_cmim w=3u l=3u
XCI381 SUM OUT cap_cmim w=3u l=3u
XCI382 SUM OUT cap_cmim w=3u l=3u
XCI383 SUM OUT cap_cmim w=3u l=3u
XCI384 SUM OUT cap_cmim w=3u l=3u
XCI385 SUM OUT cap_cmim w=3u l=3u
XCI386 SUM OUT cap_cmim w=3u l=3u
XCI387 SUM OUT cap_cmim w=3u l=3u
XCI388 SUM OUT cap_cmim w=3u l=3u
XCI389 SUM OUT cap_cmim w=3u l=3u
XCI390 SUM OUT cap_cmim w=3u l=3u
XCI391 SUM OUT cap_cmim w=3u l=3u
XCI392 SUM OUT cap_cmim w=3u l=3u
XCI393 SUM OUT cap_cmim w=3u l=3u
XCI394 SUM OUT cap_cmim w=3u l=3u
XCI395 SUM OUT cap_cmim w=3u l=3u
XCI396 SUM OUT cap_cmim w=3u l=3u
XCI397 SUM OUT cap_cmim w=3u l=3u
XCI398 SUM OUT cap_cmim w=3u l=3u
XCI399 SUM OUT cap_cmim w=3u l=3u
XCI400 SUM OUT cap_cmim w=3u l=3u
XCI401 SUM OUT cap_cmim w=3u l=3u
XCI402 SUM OUT cap_cmim w=3u l=3u
XCI403 SUM OUT cap_cmim w=3u l=3u
XCI404 SUM OUT cap_cmim w=3u l=3u
XCI405 SUM OUT cap_cmim w=3u l=3u
XCI406 SUM OUT cap_cmim w=3u l=3u
XCI407 SUM OUT cap_cmim w=3u l=3u
XCI408 SUM OUT cap_cmim w=3u l=3u
XCI409 SUM OUT cap_cmim w=3u l=3u
XCI410 SUM OUT cap_cmim w=3u l=3u
XCI411 SUM OUT cap_cmim w=3u l=3u
XCI412 SUM OUT cap_cmim w=3u l=3u
XCI413 SUM OUT cap_cmim w=3u l=3u
XCI414 SUM OUT cap_cmim w=3u l=3u
XCI415 SUM OUT cap_cmim w=3u l=3u
XCI416 SUM OUT cap_cmim w=3u l=3u
XCI417 SUM OUT cap_cmim w=3u l=3u
XCI418 SUM OUT cap_cmim w=3u l=3u
XCI419 SUM OUT cap_cmim w=3u l=3u
XCI420 SUM OUT cap_cmim w=3u l=3u
XCI421 SUM OUT cap_cmim w=3u l=3u
XCI422 SUM OUT cap_cmim w=3u l=3u
XCI423 SUM OUT cap_cmim w=3u l=3u
XCI424 SUM OUT cap_cmim w=3u l=3u
XCI425 SUM OUT cap_cmim w=3u l=3u
XCI426 SUM OUT cap_cmim w=3u l=3u
XCI427 SUM OUT cap_cmim w=3u l=3u
XCI428 SUM OUT cap_cmim w=3u l=3u
XCI429 SUM OUT cap_cmim w=3u l=3u
XCI430 SUM OUT cap_cmim w=3u l=3u
XCI431 SUM OUT cap_cmim w=3u l=3u
XCI432 SUM OUT cap_cmim w=3u l=3u
XCI433 SUM OUT cap_cmim w=3u l=3u
XCI434 SUM OUT cap_cmim w=3u l=3u
XCI435 SUM OUT cap_cmim w=3u l=3u
XCI436 SUM OUT cap_cmim w=3u l=3u
XCI437 SUM OUT cap_cmim w=3u l=3u
XCI438 SUM OUT cap_cmim w=3u l=3u
XCI439 SUM OUT cap_cmim w=3u l=3u
XCI440 SUM OUT cap_cmim w=3u l=3u
XCI441 SUM OUT cap_cmim w=3u l=3u
XCI442 SUM OUT cap_cmim w=3u l=3u
XCI443 SUM OUT cap_cmim w=3u l=3u
XCI444 SUM OUT cap_cmim w=3u l=3u
XCI445 SUM OUT cap_cmim w=3u l=3u
XCI446 SUM OUT cap_cmim w=3u l=3u
XCI447 SUM OUT cap_cmim w=3u l=3u
XCI448 SUM OUT cap_cmim w=3u l=3u
XCI449 SUM OUT cap_cmim w=3u l=3u
XCI450 SUM OUT cap_cmim w=3u l=3u
XCI451 SUM OUT cap_cmim w=3u l=3u
XCI452 SUM OUT cap_cmim w=3u l=3u
XCI453 SUM OUT cap_cmim w=3u l=3u
XCI454 SUM OUT cap_cmim w=3u l=3u
XCI455 SUM OUT cap_cmim w=3u l=3u
XCI456 SUM OUT cap_cmim w=3u l=3u
XCI457 SUM OUT cap_cmim w=3u l=3u
XCI458 SUM OUT cap_cmim w=3u l=3u
XCI459 SUM OUT cap_cmim w=3u l=3u
XCI460 SUM OUT cap_cmim w=3u l=3u
XCI461 SUM OUT cap_cmim w=3u l=3u
XCI462 SUM OUT cap_cmim w=3u l=3u
XCI463 SUM OUT cap_cmim w=3u l=3u
XCI464 SUM OUT cap_cmim w=3u l=3u
XCI465 SUM OUT cap_cmim w=3u l=3u
XCI466 SUM OUT cap_cmim w=3u l=3u
XCI467 SUM OUT cap_cmim w=3u l=3u
XCI468 SUM OUT cap_cmim w=3u l=3u
XCI469 SUM OUT cap_cmim w=3u l=3u
XCI470 SUM OUT cap_cmim w=3u l=3u
XCI471 SUM OUT cap_cmim w=3u l=3u
XCI472 SUM OUT cap_cmim w=3u l=3u
XCI473 SUM OUT cap_cmim w=3u l=3u
XCI474 SUM OUT cap_cmim w=3u l=3u
XCI475 SUM OUT cap_cmim w=3u l=3u
XCI476 SUM OUT cap_cmim w=3u l=3u
XCI477 SUM OUT cap_cmim w=3u l=3u
XCI478 SUM OUT cap_cmim w=3u l=3u
XCI479 SUM OUT cap_cmim w=3u l=3u
XCI480 SUM OUT cap_cmim w=3u l=3u
XCI481 SUM OUT cap_cmim w=3u l=3u
XCI482 SUM OUT cap_cmim w=3u l=3u
XCI483 SUM OUT cap_cmim w=3u l=3u
XCI484 SUM OUT cap_cmim w=3u l=3u
XCI485 SUM OUT cap_cmim w=3u l=3u
XCI486 SUM OUT cap_cmim w=3u l=3u
XCI487 SUM OUT cap_cmim w=3u l=3u
XCI488 SUM OUT cap_cmim w=3u l=3u
XCI489 SUM OUT cap_cmim w=3u l=3u
XCI490 SUM OUT cap_cmim w=3u l=3u
XCI491 SUM OUT cap_cmim w=3u l=3u
XCI492 SUM OUT cap_cmim w=3u l=3u
XCI493 SUM OUT cap_cmim w=3u l=3u
XCI494 SUM OUT cap_cmim w=3u l=3u
XCI495 SUM OUT cap_cmim w=3u l=3u
XCI496 SUM OUT cap_cmim w=3u l=3u
XCI497 SUM OUT cap_cmim w=3u l=3u
XCI498 SUM OUT cap_cmim w=3u l=3u
XCI499 SUM OUT cap_cmim w=3u l=3u
XCI500 SUM OUT cap_cmim w=3u l=3u
XCI501 SUM OUT cap_cmim w=3u l=3u
XCI502 SUM OUT cap_cmim w=3u l=3u
XCI503 SUM OUT cap_cmim w=3u l=3u
XCI504 SUM OUT cap_cmim w=3u l=3u
XCI505 SUM OUT cap_cmim w=3u l=3u
XCI506 SUM OUT cap_cmim w=3u l=3u
XCI507 SUM OUT cap_cmim w=3u l=3u
XCI508 SUM OUT cap_cmim w=3u l=3u
XCI509 SUM OUT cap_cmim w=3u l=3u
XCI510 SUM OUT cap_cmim w=3u l=3u
XCI511 SUM OUT cap_cmim w=3u l=3u
XCI512 SUM OUT cap_cmim w=3u l=3u
XCD9 VSS VSS cap_cmim w=3u l=3u
XCD10 VSS VSS cap_cmim w=3u l=3u
XCD11 VSS VSS cap_cmim w=3u l=3u
XCD12 VSS VSS cap_cmim w=3u l=3u
XCD13 VSS VSS cap_cmim w=3u l=3u
XCD14 VSS VSS cap_cmim w=3u l=3u
XCD15 VSS VSS cap_cmim w=3u l=3u
XCD16 VSS VSS cap_cmim w=3u l=3u
XCD17 VSS VSS cap_cmim w=3u l=3u
XCD18 VSS VSS cap_cmim w=3u l=3u
XCD19 VSS VSS cap_cmim w=3u l=3u
XCD20 VSS VSS cap_cmim w=3u l=3u
XCD21 VSS VSS cap_cmim w=3u l=3u
XCD22 VSS VSS cap_cmim w=3u l=3u
XCD23 VSS VSS cap_cmim w=3u l=3u
XCD24 VSS VSS cap_cmim w=3u l=3u
XCD25 VSS VSS cap_cmim w=3u l=3u
XCD26 VSS VSS cap_cmim w=3u l=3u
XCD27 VSS VSS cap_cmim w=3u l=3u
XCD28 VSS VSS cap_cmim w=3u l=3u
XCD29 VSS VSS cap_cmim w=3u l=3u
XCD30 VSS VSS cap_cmim w=3u l=3u
XCD31 VSS VSS cap_cmim w=3u l=3u
XCD32 VSS VSS cap_cmim w=3u l=3u
XCD33 VSS VSS cap_cmim w=3u l=3u
XCD34 VSS VSS cap_cmim w=3u l=3u
XCD35 VSS VSS cap_cmim w=3u l=3u
XCD36 VSS VSS cap_cmim w=3u l=3u
XCD37 VSS VSS cap_cmim w=3u l=3u
XCD38 VSS VSS cap_cmim w=3u l=3u
XCD39 VSS VSS cap_cmim w=3u l=3u
XCD40 VSS VSS cap_cmim w=3u l=3u
XCD41 VSS VSS cap_cmim w=3u l=3u
XCD42 VSS VSS cap_cmim w=3u l=3u
XCD43 VSS VSS cap_cmim w=3u l=3u
XCD44 VSS VSS cap_cmim w=3u l=3u
XCD45 VSS VSS cap_cmim w=3u l=3u
XCD46 VSS VSS cap_cmim w=3u l=3u
XCD47 VSS VSS cap_cmim w=3u l=3u
XCD48 VSS VSS cap_cmim w=3u l=3u
XCD49 VSS VSS cap_cmim w=3u l=3u
XCD50 VSS VSS cap_cmim w=3u l=3u
XCD51 VSS VSS cap_cmim w=3u l=3u
XCD52 VSS VSS cap_cmim w=3u l=3u
XCD53 VSS VSS cap_cmim w=3u l=3u
XCD54 VSS VSS cap_cmim w=3u l=3u
XCD55 VSS VSS cap_cmim w=3u l=3u
XCD56 VSS VSS cap_cmim w=3u l=3u
XCD57 VSS VSS cap_cmim w=3u l=3u
XCD58 VSS VSS cap_cmim w=3u l=3u
XCD59 VSS VSS cap_cmim w=3u l=3u
XCD60 VSS VSS cap_cmim w=3u l=3u
XCD61 VSS VSS cap_cmim w=3u l=3u
XCD62 VSS VSS cap_cmim w=3u l=3u
XCD63 VSS VSS cap_cmim w=3u l=3u
XCD64 VSS VSS cap_cmim w=3u l=3u
XCD65 VSS VSS cap_cmim w=3u l=3u
XCD66 VSS VSS cap_cmim w=3u l=3u
XCD67 VSS VSS cap_cmim w=3u l=3u
XCD68 VSS VSS cap_cmim w=3u l=3u
XCD69 VSS VSS cap_cmim w=3u l=3u
XCD70 VSS VSS cap_cmim w=3u l=3u
XCD71 VSS VSS cap_cmim w=3u l=3u
XCD72 VSS VSS cap_cmim w=3u l=3u
XCD73 VSS VSS cap_cmim w=3u l=3u
XCD74 VSS VSS cap_cmim w=3u l=3u
XCD75 VSS VSS cap_cmim w=3u l=3u
XCD76 VSS VSS cap_cmim w=3u l=3u
XCD77 VSS VSS cap_cmim w=3u l=3u
XCD78 VSS VSS cap_cmim w=3u l=3u
XCD79 VSS VSS cap_cmim w=3u l=3u
XCD80 VSS VSS cap_cmim w=3u l=3u
XCD81 VSS VSS cap_cmim w=3u l=3u
XCD82 VSS VSS cap_cmim w=3u l=3u
XCD83 VSS VSS cap_cmim w=3u l=3u
XCD84 VSS VSS cap_cmim w=3u l=3u
XCD85 VSS VSS cap_cmim w=3u l=3u
XCD86 VSS VSS cap_cmim w=3u l=3u
XCD87 VSS VSS cap_cmim w=3u l=3u
XCD88 VSS VSS cap_cmim w=3u l=3u
XCD89 VSS VSS cap_cmim w=3u l=3u
XCD90 VSS VSS cap_cmim w=3u l=3u
XCD91 VSS VSS cap_cmim w=3u l=3u
XCD92 VSS VSS cap_cmim w=3u l=3u
XCD93 VSS VSS cap_cmim w=3u l=3u
XCD94 VSS VSS cap_cmim w=3u l=3u
XCD95 VSS VSS cap_cmim w=3u l=3u
XCD96 VSS VSS cap_cmim w=3u l=3u
XCD97 VSS VSS cap_cmim w=3u l=3u
XCD98 VSS VSS cap_cmim w=3u l=3u
XCD99 VSS VSS cap_cmim w=3u l=3u
XCD100 VSS VSS cap_cmim w=3u l=3u
XCD101 VSS VSS cap_cmim w=3u l=3u
XCD102 VSS VSS cap_cmim w=3u l=3u
XCD103 VSS VSS cap_cmim w=3u l=3u
XCD104 VSS VSS cap_cmim w=3u l=3u
XCD105 VSS VSS cap_cmim w=3u l=3u
XCD106 VSS VSS cap_cmim w=3u l=3u
.ends cap_array_u3_29x18_cs2_d8
