=========  ============  ==================================================  =================================================
cell       check         run 1                                               run 2                                            
=========  ============  ==================================================  =================================================
xbias      HBT VBC       xqa: VBC +0.000 V at VBE 0.605 V                    xqa: VBC +0.000 V at VBE 0.794 V                 
xbias      HBT VCE       xqa: VCE 0.605 V                                    xqa: VCE 0.794 V                                 
xbias      MOS VDS       xu.xkr: VDS 0.174 V, VDSsat 0.398 V **short**       xf.xkp: VDS 0.027 V, VDSsat 0.517 V **short**    
xbias      units on vnf  xcl1: -2.06 % **short**                             xfr1: +1.38 %                                    
xbias      units on vnr  xu.xdr: +1.40 %                                     xu.xdr: -0.45 %                                  
xbias      units on vnu  xu.xn1: +1.40 %                                     xu.xn2: -0.45 %                                  
xbias      units on vpf  xfp4: -10.56 % **short**                            xfp1: -0.85 %                                    
xbias      units on vpu  xu.xsr: -1.01 %                                     xu.xd5: -0.38 %                                  
xdac       MOS VDS       xk1.xs11.xm: VDS 0.214 V, VDSsat 0.321 V **short**  xo1.xw.xon: VDS 0.095 V, VDSsat 0.101 V **short**
xlad       HBT VBC       xq6a: VBC +0.191 V at VBE 0.667 V                   xq6a: VBC +0.061 V at VBE 0.822 V                
xlad       HBT VCE       xq3a: VCE 0.481 V                                   xq3a: VCE 0.761 V                                
xlad       MOS VDS       xm3: VDS 1.417 V, VDSsat 0.206 V                    xm3: VDS 1.664 V, VDSsat 0.134 V                 
xlad.xn1   HBT VBC       xn1.xqd1: VBC +0.000 V at VBE 0.666 V               xn1.xqd1: VBC +0.000 V at VBE 0.821 V            
xlad.xn1   HBT VCE       xn1.xqd1: VCE 0.666 V                               xn1.xqd1: VCE 0.821 V                            
xlad.xn1   MOS VDS       xn1.xnd1.xm: VDS 0.916 V, VDSsat 0.757 V            xn1.xnd2.xm: VDS 1.061 V, VDSsat 0.436 V         
xlad.xn1   units on vnu  xn1.xnd1: -3.10 % **short**                         xn1.xnd2: -1.06 %                                
xlad.xn1   units on vpu  xn1.xpd1: -0.43 %                                   xn1.xpd2: -0.17 %                                
xlad.xn2   HBT VBC       xn2.xqd1: VBC +0.000 V at VBE 0.666 V               xn2.xqd1: VBC +0.000 V at VBE 0.821 V            
xlad.xn2   HBT VCE       xn2.xqd1: VCE 0.666 V                               xn2.xqd1: VCE 0.821 V                            
xlad.xn2   MOS VDS       xn2.xnd1.xm: VDS 0.915 V, VDSsat 0.757 V            xn2.xnd2.xm: VDS 1.061 V, VDSsat 0.436 V         
xlad.xn2   units on vnu  xn2.xnd7: -3.11 % **short**                         xn2.xnd2: -1.06 %                                
xlad.xn2   units on vpu  xn2.xpd3: -0.43 %                                   xn2.xpd1: -0.17 %                                
xlad.xn3   HBT VBC       xn3.xqd1: VBC +0.000 V at VBE 0.666 V               xn3.xqd1: VBC +0.000 V at VBE 0.821 V            
xlad.xn3   HBT VCE       xn3.xqd1: VCE 0.666 V                               xn3.xqd1: VCE 0.821 V                            
xlad.xn3   MOS VDS       xn3.xnd1.xm: VDS 0.917 V, VDSsat 0.757 V            xn3.xnd1.xm: VDS 1.061 V, VDSsat 0.436 V         
xlad.xn3   units on vnu  xn3.xnd1: -3.09 % **short**                         xn3.xnd1: -1.06 %                                
xlad.xn3   units on vpu  xn3.xpd1: -0.43 %                                   xn3.xpd3: -0.17 %                                
xlad.xn4   HBT VBC       xn4.xqd1: VBC +0.000 V at VBE 0.666 V               xn4.xqd1: VBC +0.000 V at VBE 0.821 V            
xlad.xn4   HBT VCE       xn4.xqd1: VCE 0.666 V                               xn4.xqd1: VCE 0.821 V                            
xlad.xn4   MOS VDS       xn4.xnd2.xm: VDS 0.916 V, VDSsat 0.757 V            xn4.xnd1.xm: VDS 1.061 V, VDSsat 0.436 V         
xlad.xn4   units on vnu  xn4.xnd2: -3.10 % **short**                         xn4.xnd1: -1.06 %                                
xlad.xn4   units on vpu  xn4.xpd8: -0.43 %                                   xn4.xpd1: -0.17 %                                
xlad.xn5   HBT VBC       xn5.xqd1: VBC +0.000 V at VBE 0.666 V               xn5.xqd1: VBC +0.000 V at VBE 0.821 V            
xlad.xn5   HBT VCE       xn5.xqd1: VCE 0.666 V                               xn5.xqd1: VCE 0.821 V                            
xlad.xn5   MOS VDS       xn5.xnd1.xm: VDS 0.918 V, VDSsat 0.757 V            xn5.xnd1.xm: VDS 1.061 V, VDSsat 0.436 V         
xlad.xn5   units on vnu  xn5.xnd1: -3.08 % **short**                         xn5.xnd1: -1.06 %                                
xlad.xn5   units on vpu  xn5.xpd1: -0.43 %                                   xn5.xpd1: -0.17 %                                
xlad.xn6   HBT VBC       xn6.xqd1: VBC +0.000 V at VBE 0.666 V               xn6.xqd1: VBC +0.000 V at VBE 0.821 V            
xlad.xn6   HBT VCE       xn6.xqd1: VCE 0.666 V                               xn6.xqd1: VCE 0.821 V                            
xlad.xn6   MOS VDS       xn6.xnd7.xm: VDS 0.917 V, VDSsat 0.757 V            xn6.xnd1.xm: VDS 1.061 V, VDSsat 0.436 V         
xlad.xn6   units on vnu  xn6.xnd7: -3.09 % **short**                         xn6.xnd1: -1.06 %                                
xlad.xn6   units on vpu  xn6.xpd8: -0.43 %                                   xn6.xpd1: -0.17 %                                
xlad.xrs   MOS VDS       xrs.xn3.xm: VDS 0.916 V, VDSsat 0.757 V             xrs.xn1.xm: VDS 1.061 V, VDSsat 0.436 V          
xlad.xrs   units on vnu  xrs.xn3: -3.10 % **short**                          xrs.xn1: -1.06 %                                 
xlad.xs1   HBT VBC       xs1.xqd1: VBC +0.258 V at VBE 0.693 V               xs1.xqd1: VBC +0.482 V at VBE 0.837 V            
xlad.xs1   HBT VCE       xs1.xqs1: VCE 0.667 V                               xs1.xqs1: VCE 0.822 V                            
xlad.xs1   MOS VDS       xs1.xnf2.xm: VDS 0.582 V, VDSsat 0.608 V **short**  xs1.xmc: VDS 0.525 V, VDSsat 0.186 V             
xlad.xs1   units on vnf  xs1.xnf2: -8.15 % **short**                         xs1.xnf1: -2.88 % **short**                      
xlad.xs1   units on vpu  xs1.xp1: -0.16 %                                    xs1.xp1: -0.02 %                                 
xlad.xs2   HBT VBC       xs2.xqd1: VBC +0.260 V at VBE 0.694 V               xs2.xqd1: VBC +0.482 V at VBE 0.837 V            
xlad.xs2   HBT VCE       xs2.xqs1: VCE 0.667 V                               xs2.xqs1: VCE 0.822 V                            
xlad.xs2   MOS VDS       xs2.xnf1.xm: VDS 0.583 V, VDSsat 0.608 V **short**  xs2.xmc: VDS 0.525 V, VDSsat 0.186 V             
xlad.xs2   units on vnf  xs2.xnf1: -8.11 % **short**                         xs2.xnf1: -2.88 % **short**                      
xlad.xs2   units on vpu  xs2.xp1: -0.16 %                                    xs2.xp1: -0.02 %                                 
xlad.xs3   HBT VBC       xs3.xqd1: VBC +0.257 V at VBE 0.693 V               xs3.xqd1: VBC +0.482 V at VBE 0.837 V            
xlad.xs3   HBT VCE       xs3.xqs1: VCE 0.667 V                               xs3.xqs1: VCE 0.822 V                            
xlad.xs3   MOS VDS       xs3.xnf1.xm: VDS 0.582 V, VDSsat 0.608 V **short**  xs3.xmc: VDS 0.525 V, VDSsat 0.186 V             
xlad.xs3   units on vnf  xs3.xnf1: -8.14 % **short**                         xs3.xnf1: -2.88 % **short**                      
xlad.xs3   units on vpu  xs3.xp3: -0.16 %                                    xs3.xp5: -0.02 %                                 
xlad.xs4   HBT VBC       xs4.xqd1: VBC +0.259 V at VBE 0.694 V               xs4.xqd1: VBC +0.482 V at VBE 0.837 V            
xlad.xs4   HBT VCE       xs4.xqs1: VCE 0.667 V                               xs4.xqs1: VCE 0.822 V                            
xlad.xs4   MOS VDS       xs4.xnf2.xm: VDS 0.583 V, VDSsat 0.608 V **short**  xs4.xmc: VDS 0.525 V, VDSsat 0.186 V             
xlad.xs4   units on vnf  xs4.xnf2: -8.11 % **short**                         xs4.xnf1: -2.88 % **short**                      
xlad.xs4   units on vpu  xs4.xp1: -0.16 %                                    xs4.xp1: -0.02 %                                 
xlad.xs5   HBT VBC       xs5.xqd1: VBC +0.257 V at VBE 0.693 V               xs5.xqd1: VBC +0.482 V at VBE 0.837 V            
xlad.xs5   HBT VCE       xs5.xqs1: VCE 0.667 V                               xs5.xqs1: VCE 0.822 V                            
xlad.xs5   MOS VDS       xs5.xnf1.xm: VDS 0.582 V, VDSsat 0.608 V **short**  xs5.xmc: VDS 0.525 V, VDSsat 0.186 V             
xlad.xs5   units on vnf  xs5.xnf1: -8.14 % **short**                         xs5.xnf1: -2.88 % **short**                      
xlad.xs5   units on vpu  xs5.xp1: -0.16 %                                    xs5.xp1: -0.02 %                                 
xlad.xs6   HBT VBC       xs6.xqd1: VBC +0.258 V at VBE 0.694 V               xs6.xqd1: VBC +0.482 V at VBE 0.837 V            
xlad.xs6   HBT VCE       xs6.xqs1: VCE 0.667 V                               xs6.xqs1: VCE 0.822 V                            
xlad.xs6   MOS VDS       xs6.xnf1.xm: VDS 0.583 V, VDSsat 0.608 V **short**  xs6.xmc: VDS 0.525 V, VDSsat 0.186 V             
xlad.xs6   units on vnf  xs6.xnf1: -8.11 % **short**                         xs6.xnf1: -2.88 % **short**                      
xlad.xs6   units on vpu  xs6.xp1: -0.16 %                                    xs6.xp2: -0.02 %                                 
xlad.xtap  HBT VBC       xtap.xqf: VBC -0.131 V at VBE 0.633 V               xtap.xq7: VBC +0.460 V at VBE 0.648 V            
xlad.xtap  HBT VCE       xtap.xqf: VCE 0.764 V                               xtap.xq5a: VCE 0.897 V                           
xlad.xtap  MOS VDS       xtap.xnf.xm: VDS 0.248 V, VDSsat 0.632 V **short**  xtap.xmc: VDS 0.000 V, VDSsat 0.092 V **short**  
xlad.xtap  units on vnf  xtap.xnf: -35.33 % **short**                        xtap.xnf: -6.85 % **short**                      
xlc        HBT VBC       xqf: VBC +0.236 V at VBE 0.672 V                    xqin1: VBC +0.494 V at VBE 0.804 V               
xlc        HBT VCE       xqs: VCE 1.124 V                                    xqa2: VCE 1.225 V                                
xlc        MOS VDS       xfollow1.xm: VDS 0.589 V, VDSsat 0.608 V **short**  xtail1.xm: VDS 0.596 V, VDSsat 0.361 V           
xlc        units on vnf  xfollow1: -7.92 % **short**                         xtail1: -4.21 % **short**                        
xlc        units on vnr  xzreturn: -3.31 % **short**                         xzreturn: -1.10 %                                
xlc        units on vpf  xref6: -0.38 %                                      xload1: -0.19 %                                  
xlc        units on vpu  xshift6: -0.42 %                                    xshift1: -0.16 %                                 
xout       HBT VBC       xqf: VBC +0.207 V at VBE 0.700 V                    xqr1: VBC +0.487 V at VBE 0.804 V                
xout       HBT VCE       xrq1: VCE 0.557 V                                   xrq1: VCE 1.230 V                                
xout       MOS VDS       xkr.xm: VDS 0.694 V, VDSsat 0.606 V                 xmep: VDS 0.371 V, VDSsat 0.213 V                
xout       units on vnf  xkr: -5.34 % **short**                              xrs1: -3.80 % **short**                          
xout       units on vnu  xrl1: -3.07 % **short**                             xrl1: -1.06 %                                    
xout       units on vpf  xrp: -0.83 %                                        xep1: -0.03 %                                    
xpor       HBT VBC       xq1a: VBC +0.040 V at VBE 0.557 V                   xq1a: VBC -0.213 V at VBE 0.775 V                
xpor       HBT VCE       xq1a: VCE 0.517 V                                   xq8a: VCE 1.074 V                                
xpor       MOS VDS       xnr: VDS 0.002 V, VDSsat 0.235 V **short**          xph: VDS 1.491 V, VDSsat 1.853 V **short**       
xref       HBT VBC       xqc: VBC +0.006 V at VBE 0.564 V                    xq1: VBC +0.000 V at VBE 0.791 V                 
xref       HBT VCE       xq1: VCE 0.613 V                                    xq1: VCE 0.791 V                                 
xref       MOS VDS       xo3.xc: VDS 0.068 V, VDSsat 0.594 V **short**       xo3.xm: VDS 0.290 V, VDSsat 0.286 V              
=========  ============  ==================================================  =================================================
